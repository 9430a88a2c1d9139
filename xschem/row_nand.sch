v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
row_nand.sch  row select NAND2
--------------------------------------------------------} -40 -460 0 0 0.3 0.3 {}
C {ipin.sym} -40 160 0 0 {name=p1 lab=A}
C {ipin.sym} -40 -50 0 0 {name=p2 lab=B}
C {opin.sym} 640 -60 0 0 {name=p3 lab=Y}
C {iopin.sym} -40 -240 0 1 {name=p4 lab=VDDP}
C {iopin.sym} -40 240 0 1 {name=p5 lab=VSS}
T {as MPA} 250 -104 0 0 0.18 0.18 {}
T {Y rises off the} 470 -104 0 0 0.18 0.18 {}
T {timing path} 470 -86 0 0 0.18 0.18 {}
T {B is the WLEN-gated line,} 250 80 0 0 0.18 0.18 {}
T {kept nearest Y} 250 98 0 0 0.18 0.18 {}
T {two in series into the} 250 200 0 0 0.18 0.18 {}
T {4 um driver gate} 250 218 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -140 0 0 {name=MPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=MPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MNB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MNA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -140 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_wire.sym} 220 100 0 0 {name=l2 sig_type=std_logic lab=mid}
N 220 -170 220 -240 {}
N 220 -140 240 -140 {}
N 240 -140 240 -240 {}
N 440 -170 440 -240 {}
N 440 -140 460 -140 {}
N 460 -140 460 -240 {}
N -40 -240 220 -240 {}
N 220 -240 240 -240 {}
N 240 -240 440 -240 {}
N 440 -240 460 -240 {}
N 220 -110 220 -60 {}
N 220 -60 220 10 {}
N 220 -60 440 -60 {}
N 440 -110 440 -60 {}
N 440 -60 640 -60 {}
N 220 70 220 130 {}
N 220 190 220 240 {}
N 220 40 240 40 {}
N 240 40 240 160 {}
N 240 160 240 240 {}
N 220 160 240 160 {}
N -40 240 220 240 {}
N 220 240 240 240 {}
N 180 -140 140 -140 {}
N 140 -140 140 -50 {}
N 140 -50 140 40 {}
N 140 40 180 40 {}
N -40 -50 140 -50 {}
N -40 160 180 160 {}
N 400 -140 360 -140 {}
