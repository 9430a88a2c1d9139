v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
wl_driver.sch  wordline driver with power-down clamp
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=WLB}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=ISO}
C {opin.sym} -400 -420 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPD W=3.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=WLB}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=WL}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDP}
T {16 access gates and 7.5 fF of wire} 80 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MND W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=WL}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=WLB}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {WL falls well before precharge restarts} 80 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNC W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=WL}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ISO}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {clamp on VDDH's iso, holds WL while VDDP is down or ramping} 480 -40 0 0 0.2 0.2 {}
