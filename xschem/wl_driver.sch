v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
wl_driver.sch  wordline driver with power-down clamp
--------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
C {ipin.sym} -40 0 0 0 {name=p1 lab=WLB}
C {ipin.sym} 300 100 0 0 {name=p2 lab=ISO}
C {opin.sym} 640 0 0 0 {name=p3 lab=WL}
C {iopin.sym} -40 -200 0 1 {name=p4 lab=VDDP}
C {iopin.sym} -40 200 0 1 {name=p5 lab=VSS}
T {16 access gates and} 210 -64 0 0 0.18 0.18 {}
T {7.5 fF of wire} 210 -46 0 0 0.18 0.18 {}
T {WL falls well before} 210 140 0 0 0.18 0.18 {}
T {precharge restarts} 210 158 0 0 0.18 0.18 {}
T {clamp on VDDH's iso, holds WL} 490 140 0 0 0.18 0.18 {}
T {while VDDP is down or ramping} 490 158 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -100 0 0 {name=MPD W=3.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 100 0 0 {name=MND W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MNC W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -40 0 140 0 {}
N 140 -100 140 0 {}
N 140 0 140 100 {}
N 180 -70 180 0 {}
N 180 0 180 70 {}
N 180 0 460 0 {}
N 460 0 640 0 {}
N 460 70 460 0 {}
N 300 100 420 100 {}
N 180 -130 180 -200 {}
N 180 -100 200 -100 {}
N 200 -100 200 -200 {}
N 180 130 180 200 {}
N 180 100 200 100 {}
N 200 100 200 200 {}
N 460 130 460 200 {}
N 460 100 480 100 {}
N 480 100 480 200 {}
N -40 -200 180 -200 {}
N 180 -200 200 -200 {}
N -40 200 180 200 {}
N 180 200 200 200 {}
N 200 200 460 200 {}
N 460 200 480 200 {}
