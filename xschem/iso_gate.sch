v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
iso_gate.sch  NOR2 isolation of a VDDP signal
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=ISO}
C {opin.sym} -400 -420 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=MPI W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDH}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ISO}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDH}
T {iso cuts the stack at the rail, A may float in power-down} 80 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=MPA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDDH}
T {hvt for leakage, 15 fF load} 80 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {minimum, into 15 fF} 80 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=ISO}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {holds Y low in power-down} 480 -40 0 0 0.2 0.2 {}
