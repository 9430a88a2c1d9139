v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
colmux.sch  2:1 column mux, PMOS read and NMOS write
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=BL0}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=BLB0}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=BL1}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=BLB1}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=RSELB0}
C {ipin.sym} -400 -330 0 0 {name=p6 lab=RSELB1}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=WSEL0}
C {ipin.sym} -400 -270 0 0 {name=p8 lab=WSEL1}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=SBL}
C {iopin.sym} -400 -210 0 0 {name=p10 lab=SBLB}
C {iopin.sym} -400 -180 0 0 {name=p11 lab=WBL}
C {iopin.sym} -400 -150 0 0 {name=p12 lab=WBLB}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=VDDP}
C {iopin.sym} -400 -90 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BL0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RSELB0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SBL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {passes a split near VDDP, junction kept small on the bitline} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPRB0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=BLB0}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=RSELB0}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=SBLB}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDDP}
T {matches MPR0} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPR1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=BL1}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=RSELB1}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=SBL}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDDP}
T {matches MPR0} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPRB1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=BLB1}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=RSELB1}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=SBLB}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDDP}
T {matches MPR0} 1560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNW0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=BL0}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=WSEL0}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=WBL}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}
T {with the driver stack, overpowers the cell load and flips it in under 2 ns} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MNWB0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l21 lab=BLB0}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=WSEL0}
C {lab_pin.sym} 520 430 0 1 {name=l23 lab=WBLB}
C {lab_pin.sym} 520 400 0 1 {name=l24 lab=VSS}
T {matches MNW0} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNW1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l25 lab=BL1}
C {lab_pin.sym} 980 400 0 0 {name=l26 lab=WSEL1}
C {lab_pin.sym} 1020 430 0 1 {name=l27 lab=WBL}
C {lab_pin.sym} 1020 400 0 1 {name=l28 lab=VSS}
T {matches MNW0} 1060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNWB1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l29 lab=BLB1}
C {lab_pin.sym} 1480 400 0 0 {name=l30 lab=WSEL1}
C {lab_pin.sym} 1520 430 0 1 {name=l31 lab=WBLB}
C {lab_pin.sym} 1520 400 0 1 {name=l32 lab=VSS}
T {matches MNW0} 1560 350 0 0 0.2 0.2 {}
