v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ls_down.sch  VDDH to VDDL down-shifter
--------------------------------------------------------} 100 -340 0 0 0.3 0.3 {}
C {ipin.sym} 100 0 0 0 {name=p1 lab=IN}
C {opin.sym} 620 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} 100 -200 0 1 {name=p3 lab=VDDL}
C {iopin.sym} 100 200 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -80 0 0 {name=MP1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {on in power-down, 0.35 um} 230 -44 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 80 0 0 {name=MN1 W=0.5 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {half of MP1 for balanced edges} 230 116 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -80 0 0 {name=MP2 W=2.0 L=1.25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {off in power-down, 1.25 um long} 490 -44 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 80 0 0 {name=MN2 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {drives the DOUT load} 490 116 0 0 0.18 0.18 {}
N 100 0 180 0 {}
N 180 -80 180 0 {}
N 180 0 180 80 {}
N 220 -50 220 0 {}
N 220 0 220 50 {}
N 220 0 440 0 {}
C {lab_wire.sym} 320 0 0 0 {name=l1 sig_type=std_logic lab=n1}
N 440 -80 440 0 {}
N 440 0 440 80 {}
N 480 -50 480 0 {}
N 480 0 480 50 {}
N 480 0 620 0 {}
N 220 -110 220 -200 {}
N 220 -80 240 -80 {}
N 240 -80 240 -200 {}
N 480 -110 480 -200 {}
N 480 -80 500 -80 {}
N 500 -80 500 -200 {}
N 220 110 220 200 {}
N 220 80 240 80 {}
N 240 80 240 200 {}
N 480 110 480 200 {}
N 480 80 500 80 {}
N 500 80 500 200 {}
N 100 -200 220 -200 {}
N 220 -200 240 -200 {}
N 240 -200 480 -200 {}
N 480 -200 500 -200 {}
N 100 200 220 200 {}
N 220 200 240 200 {}
N 240 200 480 200 {}
N 480 200 500 200 {}
T {IN swings to VDDH (up to 1.98 V), within the gate rating of the 1.8 V devices.} 100 280 0 0 0.22 0.22 {}
