v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
colmux.sch  2:1 column mux, PMOS read and NMOS write
--------------------------------------------------------} 0 -840 0 0 0.3 0.3 {}
C {iopin.sym} 0 -440 0 1 {name=p1 lab=BL0}
C {iopin.sym} 0 -320 0 1 {name=p2 lab=BLB0}
C {iopin.sym} 0 -80 0 1 {name=p3 lab=BL1}
C {iopin.sym} 0 40 0 1 {name=p4 lab=BLB1}
C {ipin.sym} 0 -380 0 0 {name=p5 lab=RSELB0}
C {ipin.sym} 0 -20 0 0 {name=p6 lab=RSELB1}
C {ipin.sym} 0 380 0 0 {name=p7 lab=WSEL0}
C {ipin.sym} 0 740 0 0 {name=p8 lab=WSEL1}
C {iopin.sym} 880 -440 0 0 {name=p9 lab=SBL}
C {iopin.sym} 880 -320 0 0 {name=p10 lab=SBLB}
C {iopin.sym} 880 320 0 0 {name=p11 lab=WBL}
C {iopin.sym} 880 440 0 0 {name=p12 lab=WBLB}
C {iopin.sym} 0 -520 0 1 {name=p13 lab=VDDP}
C {iopin.sym} 0 240 0 1 {name=p14 lab=VSS}
T {Read mux} 0 -640 0 0 0.3 0.3 {}
T {passes a split near VDDP,} 360 -380 0 0 0.18 0.18 {}
T {junction kept small on the bitline} 360 -362 0 0 0.18 0.18 {}
T {matches MPR0} 360 -300 0 0 0.18 0.18 {}
T {matches MPR0} 360 -20 0 0 0.18 0.18 {}
T {matches MPR0} 360 60 0 0 0.18 0.18 {}
T {Write mux} 0 160 0 0 0.3 0.3 {}
T {with the driver stack, overpowers the cell} 360 380 0 0 0.18 0.18 {}
T {load and flips it in under 2 ns} 360 398 0 0 0.18 0.18 {}
T {matches MNW0} 360 460 0 0 0.18 0.18 {}
T {matches MNW0} 360 740 0 0 0.18 0.18 {}
T {matches MNW0} 360 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 3 0 {name=MPR0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 3 1 {name=MPRB0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 3 0 {name=MPR1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 20 3 1 {name=MPRB1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 3 0 {name=MNW0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 3 1 {name=MNWB0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 3 0 {name=MNW1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 3 1 {name=MNWB1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -240 0 1 {name=l1 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 340 -160 0 1 {name=l2 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 340 120 0 1 {name=l3 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 40 320 0 0 {name=l4 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 40 440 0 0 {name=l5 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 40 680 0 0 {name=l6 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 40 800 0 0 {name=l7 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 340 520 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 880 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 0 -440 270 -440 {}
N 300 -440 300 -520 {}
N 300 -520 0 -520 {}
N 0 -320 270 -320 {}
N 300 -320 300 -240 {}
N 300 -240 340 -240 {}
N 0 -80 270 -80 {}
N 300 -80 300 -160 {}
N 300 -160 340 -160 {}
N 0 40 270 40 {}
N 300 40 300 120 {}
N 300 120 340 120 {}
N 300 -400 300 -380 {}
N 300 -380 300 -360 {}
N 0 -380 300 -380 {}
N 300 -40 300 -20 {}
N 300 -20 300 0 {}
N 0 -20 300 -20 {}
N 330 -440 660 -440 {}
N 660 -440 880 -440 {}
N 330 -80 660 -80 {}
N 660 -440 660 -80 {}
N 330 -320 740 -320 {}
N 740 -320 880 -320 {}
N 330 40 740 40 {}
N 740 -320 740 40 {}
N 40 320 270 320 {}
N 300 320 300 240 {}
N 300 240 0 240 {}
N 40 440 270 440 {}
N 300 440 300 520 {}
N 300 520 340 520 {}
N 40 680 270 680 {}
N 300 680 300 600 {}
N 300 600 340 600 {}
N 40 800 270 800 {}
N 300 800 300 880 {}
N 300 880 340 880 {}
N 300 360 300 380 {}
N 300 380 300 400 {}
N 0 380 300 380 {}
N 300 720 300 740 {}
N 300 740 300 760 {}
N 0 740 300 740 {}
N 330 320 660 320 {}
N 660 320 880 320 {}
N 330 680 660 680 {}
N 660 320 660 680 {}
N 330 440 740 440 {}
N 740 440 880 440 {}
N 330 800 740 800 {}
N 740 440 740 800 {}
