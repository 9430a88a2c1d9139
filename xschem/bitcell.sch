v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bitcell.sch  6T storage cell of the array
--------------------------------------------------------} -40 -480 0 0 0.3 0.3 {}
C {iopin.sym} -40 -300 0 1 {name=p1 lab=BL}
C {iopin.sym} 1040 -300 0 0 {name=p2 lab=BLB}
C {ipin.sym} -40 -260 0 0 {name=p3 lab=WL}
C {iopin.sym} 300 -200 0 1 {name=p4 lab=VDDH}
C {iopin.sym} -40 200 0 1 {name=p5 lab=VSS}
T {hvt load, keeps 256 cells} 350 -64 0 1 0.18 0.18 {}
T {near 50 pA each when hot} 350 -46 0 1 0.18 0.18 {}
T {cell ratio 2 to the} 350 140 0 1 0.18 0.18 {}
T {access device} 350 158 0 1 0.18 0.18 {}
T {matches MPQ} 650 -64 0 0 0.18 0.18 {}
T {matches MNQ} 650 140 0 0 0.18 0.18 {}
T {access, minimum} 160 60 0 0 0.18 0.18 {}
T {logic-rule width} 160 78 0 0 0.18 0.18 {}
T {matches MAQ} 740 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -100 0 1 {name=MPQ W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 1 {name=MNQ W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 -20 0 1 {name=MAQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -100 0 0 {name=MPQB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNQB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -20 0 0 {name=MAQB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 300 40 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_wire.sym} 700 40 0 0 {name=l2 sig_type=std_logic lab=qb}
N 380 -130 380 -200 {}
N 380 -100 360 -100 {}
N 360 -100 360 -200 {}
N 620 -130 620 -200 {}
N 620 -100 640 -100 {}
N 640 -100 640 -200 {}
N 380 130 380 200 {}
N 380 100 360 100 {}
N 360 100 360 200 {}
N 620 130 620 200 {}
N 620 100 640 100 {}
N 640 100 640 200 {}
N 300 -200 360 -200 {}
N 360 -200 380 -200 {}
N 380 -200 620 -200 {}
N 620 -200 640 -200 {}
N 380 -70 380 0 {}
N 380 0 380 40 {}
N 380 40 380 70 {}
N 620 -70 620 -30 {}
N 620 -30 620 40 {}
N 620 40 620 70 {}
N 420 -100 420 -30 {}
N 420 -30 420 100 {}
N 580 -100 580 0 {}
N 580 0 580 100 {}
N 380 0 580 0 {}
N 620 -30 420 -30 {}
N 140 10 140 40 {}
N 140 40 380 40 {}
N 860 10 860 40 {}
N 860 40 620 40 {}
N 140 -50 140 -300 {}
N 140 -300 -40 -300 {}
N 860 -50 860 -300 {}
N 860 -300 1040 -300 {}
N 180 -20 180 -260 {}
N 820 -20 820 -260 {}
N -40 -260 180 -260 {}
N 180 -260 820 -260 {}
N 140 -20 120 -20 {}
N 120 -20 120 200 {}
N 860 -20 880 -20 {}
N 880 -20 880 200 {}
N -40 200 120 200 {}
N 120 200 360 200 {}
N 360 200 380 200 {}
N 380 200 620 200 {}
N 620 200 640 200 {}
N 640 200 880 200 {}
