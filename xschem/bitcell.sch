v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bitcell.sch  6T storage cell of the array
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=MPQ W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDH}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=q}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDH}
T {hvt load, keeps 256 cells near 50 pA each when hot} 80 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNQ W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {cell ratio 2 to the access device} 80 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MAQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=BL}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=q}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {access, minimum logic-rule width} 80 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -200 0 0 {name=MPQB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l13 lab=VDDH}
C {lab_pin.sym} 480 -200 0 0 {name=l14 lab=q}
C {lab_pin.sym} 520 -170 0 1 {name=l15 lab=qb}
C {lab_pin.sym} 520 -200 0 1 {name=l16 lab=VDDH}
T {matches MPQ} 580 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNQB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=qb}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=q}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
T {matches MNQ} 580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MAQB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=VSS}
T {matches MAQ} 580 160 0 0 0.2 0.2 {}
