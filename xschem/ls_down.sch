v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ls_down.sch  VDDH to VDDL down-shifter
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -450 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=VSS}
T {IN swings to VDDH (up to 1.98 V), within the 1.8 V gate rating plus tolerance.} -400 -220 0 0 0.25 0.25 {}
T {Inverters} -400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDL}
T {mirror input diode, hvt min size so y swings low} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=MN1 W=0.5 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {lvt, 2/0.35 pulls y under 0.4 V at ss 0 C, VDDL 0.8 V} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MP2 W=2.0 L=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDDL}
T {mirror output, 5x MP1 for the rising edge, hvt for leakage} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=MN2 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {lvt, 2/0.15 pulls a down through MK and MP2} 1040 50 0 0 0.2 0.2 {}
