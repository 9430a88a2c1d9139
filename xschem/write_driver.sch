v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
write_driver.sch  write driver, one NAND2 per bitline
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=WEN}
C {opin.sym} -400 -420 0 0 {name=p3 lab=WBL}
C {opin.sym} -400 -390 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=db}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {data inverter, light load} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=db}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {data inverter, light load} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=WEN}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=WBL}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDDP}
T {holds WBL high outside a write, so no node floats} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPF W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=VDDP}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=db}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=WBL}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDDP}
T {matches MPE} 1560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNE W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=WBL}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=WEN}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=nbl}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}
T {stack of two, wide to pull 20 fF of bitline low through the mux} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MNF W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l21 lab=nbl}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=db}
C {lab_pin.sym} 520 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l24 lab=VSS}
T {matches MNE} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPEB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 980 400 0 0 {name=l26 lab=WEN}
C {lab_pin.sym} 1020 430 0 1 {name=l27 lab=WBLB}
C {lab_pin.sym} 1020 400 0 1 {name=l28 lab=VDDP}
T {matches MPE} 1060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPFB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l29 lab=VDDP}
C {lab_pin.sym} 1480 400 0 0 {name=l30 lab=D}
C {lab_pin.sym} 1520 430 0 1 {name=l31 lab=WBLB}
C {lab_pin.sym} 1520 400 0 1 {name=l32 lab=VDDP}
T {matches MPE} 1560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNEB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l33 lab=WBLB}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=WEN}
C {lab_pin.sym} 20 830 0 1 {name=l35 lab=nblb}
C {lab_pin.sym} 20 800 0 1 {name=l36 lab=VSS}
T {matches MNE} 60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MNFB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l37 lab=nblb}
C {lab_pin.sym} 480 800 0 0 {name=l38 lab=D}
C {lab_pin.sym} 520 830 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l40 lab=VSS}
T {matches MNE} 560 750 0 0 0.2 0.2 {}
