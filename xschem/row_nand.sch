v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
row_nand.sch  row select NAND2
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=B}
C {opin.sym} -400 -420 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDP}
T {Y rises off the timing path} 80 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=B}
C {lab_pin.sym} 420 -170 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=VDDP}
T {as MPA} 480 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=B}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {B is the WLEN-gated line, kept nearest Y} 80 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {two in series into the 4 um driver gate} 80 160 0 0 0.2 0.2 {}
