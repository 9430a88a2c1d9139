v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
write_driver.sch  write driver, one NAND2 per bitline
--------------------------------------------------------} -40 -520 0 0 0.3 0.3 {}
C {ipin.sym} -40 0 0 0 {name=p1 lab=D}
C {ipin.sym} 540 20 0 0 {name=p2 lab=WEN}
C {opin.sym} 780 -30 0 0 {name=p3 lab=WBL}
C {opin.sym} 1360 -30 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -40 -260 0 1 {name=p5 lab=VDDP}
C {iopin.sym} -40 280 0 1 {name=p6 lab=VSS}
T {Data inverter} 60 -360 0 0 0.3 0.3 {}
T {WBL driver} 400 -360 0 0 0.3 0.3 {}
T {WBLB driver} 960 -360 0 0 0.3 0.3 {}
T {data inverter,} 210 -104 0 0 0.18 0.18 {}
T {light load} 210 -86 0 0 0.18 0.18 {}
T {data inverter,} 210 180 0 0 0.18 0.18 {}
T {light load} 210 198 0 0 0.18 0.18 {}
T {matches MPE} 490 -104 0 0 0.18 0.18 {}
T {holds WBL high outside a write,} 690 -104 0 0 0.18 0.18 {}
T {so no node floats} 690 -86 0 0 0.18 0.18 {}
T {stack of two, wide to pull 20 fF} 710 60 0 0 0.18 0.18 {}
T {of bitline low through the mux} 710 78 0 0 0.18 0.18 {}
T {matches MNE} 710 180 0 0 0.18 0.18 {}
T {matches MPE} 1070 -104 0 0 0.18 0.18 {}
T {matches MPE} 1270 -104 0 0 0.18 0.18 {}
T {matches MNE} 1290 60 0 0 0.18 0.18 {}
T {matches MNE} 1290 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -140 0 0 {name=MPD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 140 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -140 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -140 0 0 {name=MPF W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 20 0 0 {name=MNE W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MNF W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -140 0 0 {name=MPEB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -140 0 0 {name=MPFB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 20 0 0 {name=MNEB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 140 0 0 {name=MNFB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 240 0 0 0 {name=l1 sig_type=std_logic lab=db}
C {lab_wire.sym} 660 80 0 0 {name=l2 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 580 -140 0 0 {name=l3 sig_type=std_logic lab=WEN}
C {lab_wire.sym} 1240 80 0 0 {name=l4 sig_type=std_logic lab=nblb}
C {lab_pin.sym} 1160 -140 0 0 {name=l5 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 900 0 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 1160 20 0 0 {name=l7 sig_type=std_logic lab=WEN}
N -40 0 140 0 {}
N 140 -140 140 0 {}
N 140 0 140 140 {}
N 180 -110 180 0 {}
N 180 0 180 110 {}
N 180 0 300 0 {}
N 460 -110 460 -60 {}
N 460 -60 660 -60 {}
N 660 -110 660 -60 {}
N 660 -60 660 -30 {}
N 660 -30 660 -10 {}
N 660 -30 780 -30 {}
N 660 50 660 110 {}
N 460 -170 460 -260 {}
N 460 -140 480 -140 {}
N 480 -140 480 -260 {}
N 660 -170 660 -260 {}
N 660 -140 680 -140 {}
N 680 -140 680 -260 {}
N 660 170 660 280 {}
N 660 20 680 20 {}
N 680 20 680 140 {}
N 680 140 680 280 {}
N 660 140 680 140 {}
N 620 -140 580 -140 {}
N 420 -140 300 -140 {}
N 300 -140 300 0 {}
N 300 0 300 140 {}
N 300 140 620 140 {}
N 540 20 620 20 {}
N 1040 -110 1040 -60 {}
N 1040 -60 1240 -60 {}
N 1240 -110 1240 -60 {}
N 1240 -60 1240 -30 {}
N 1240 -30 1240 -10 {}
N 1240 -30 1360 -30 {}
N 1240 50 1240 110 {}
N 1040 -170 1040 -260 {}
N 1040 -140 1060 -140 {}
N 1060 -140 1060 -260 {}
N 1240 -170 1240 -260 {}
N 1240 -140 1260 -140 {}
N 1260 -140 1260 -260 {}
N 1240 170 1240 280 {}
N 1240 20 1260 20 {}
N 1260 20 1260 140 {}
N 1260 140 1260 280 {}
N 1240 140 1260 140 {}
N 1200 -140 1160 -140 {}
N 1000 -140 940 -140 {}
N 940 -140 940 0 {}
N 940 0 940 140 {}
N 940 140 1200 140 {}
N 940 0 900 0 {}
N 1200 20 1160 20 {}
N 180 -170 180 -260 {}
N 180 -140 200 -140 {}
N 200 -140 200 -260 {}
N 180 170 180 280 {}
N 180 140 200 140 {}
N 200 140 200 280 {}
N -40 -260 180 -260 {}
N 180 -260 200 -260 {}
N 200 -260 460 -260 {}
N 460 -260 480 -260 {}
N 480 -260 660 -260 {}
N 660 -260 680 -260 {}
N 680 -260 1040 -260 {}
N 1040 -260 1060 -260 {}
N 1060 -260 1240 -260 {}
N 1240 -260 1260 -260 {}
N -40 280 180 280 {}
N 180 280 200 280 {}
N 200 280 660 280 {}
N 660 280 680 280 {}
N 680 280 1240 280 {}
N 1240 280 1260 280 {}
