v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
iso_gate.sch  NOR2 isolation of a VDDP signal
--------------------------------------------------------} -40 -480 0 0 0.3 0.3 {}
C {ipin.sym} -40 50 0 0 {name=p1 lab=A}
C {ipin.sym} -40 -160 0 0 {name=p2 lab=ISO}
C {opin.sym} 640 50 0 0 {name=p3 lab=Y}
C {iopin.sym} -40 -260 0 1 {name=p4 lab=VDDH}
C {iopin.sym} -40 220 0 1 {name=p5 lab=VSS}
T {iso cuts the stack at the rail,} 250 -124 0 0 0.18 0.18 {}
T {A may float in power-down} 250 -106 0 0 0.18 0.18 {}
T {hvt for leakage,} 250 -4 0 0 0.18 0.18 {}
T {15 fF load} 250 14 0 0 0.18 0.18 {}
T {minimum, into 15 fF} 250 180 0 0 0.18 0.18 {}
T {holds Y low in} 490 180 0 0 0.18 0.18 {}
T {power-down} 490 198 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -160 0 0 {name=MPI W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -40 0 0 {name=MPA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 140 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l1 sig_type=std_logic lab=ISO}
C {lab_wire.sym} 220 -100 0 0 {name=l2 sig_type=std_logic lab=mid}
N 220 -190 220 -260 {}
N 220 -160 240 -160 {}
N 240 -40 240 -160 {}
N 240 -160 240 -260 {}
N 220 -40 240 -40 {}
N -40 -260 220 -260 {}
N 220 -260 240 -260 {}
N 220 -130 220 -70 {}
N 220 -10 220 50 {}
N 220 50 220 110 {}
N 220 50 460 50 {}
N 460 50 640 50 {}
N 460 110 460 50 {}
N 220 170 220 220 {}
N 220 140 240 140 {}
N 240 140 240 220 {}
N 460 170 460 220 {}
N 460 140 480 140 {}
N 480 140 480 220 {}
N -40 220 220 220 {}
N 220 220 240 220 {}
N 240 220 460 220 {}
N 460 220 480 220 {}
N -40 -160 180 -160 {}
N 180 -40 140 -40 {}
N 140 -40 140 50 {}
N 140 50 140 140 {}
N 140 140 180 140 {}
N -40 50 140 50 {}
N 420 140 380 140 {}
