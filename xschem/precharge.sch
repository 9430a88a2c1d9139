v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
precharge.sch  bitline precharge and equaliser
--------------------------------------------------------} -120 -420 0 0 0.3 0.3 {}
C {iopin.sym} -120 40 0 1 {name=p1 lab=BL}
C {iopin.sym} 560 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -120 -40 0 0 {name=p3 lab=PCHB}
C {iopin.sym} -120 -200 0 1 {name=p4 lab=VDDP}
T {restores a full write swing} 20 -190 0 1 0.18 0.18 {}
T {well inside the 50 ns low phase} 20 -172 0 1 0.18 0.18 {}
T {matches MPBL} 420 -190 0 0 0.18 0.18 {}
T {evens out the last tens} 300 76 0 0 0.18 0.18 {}
T {of mV between the pair} 300 94 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 0 1 {name=MPBL W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -120 0 0 {name=MPBLB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 20 1 0 {name=MPEQ W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 130 0 1 {name=l1 sig_type=std_logic lab=VDDP}
N 80 -150 80 -200 {}
N 80 -120 60 -120 {}
N 60 -120 60 -200 {}
N 360 -150 360 -200 {}
N 360 -120 380 -120 {}
N 380 -120 380 -200 {}
N -120 -200 60 -200 {}
N 60 -200 80 -200 {}
N 80 -200 360 -200 {}
N 360 -200 380 -200 {}
N 80 -90 80 40 {}
N 360 -90 360 40 {}
N -120 40 80 40 {}
N 80 40 190 40 {}
N 250 40 360 40 {}
N 360 40 560 40 {}
N 120 -120 120 -40 {}
N 320 -120 320 -40 {}
N 220 0 220 -40 {}
N -120 -40 120 -40 {}
N 120 -40 220 -40 {}
N 220 -40 320 -40 {}
N 220 40 220 130 {}
N 220 130 240 130 {}
