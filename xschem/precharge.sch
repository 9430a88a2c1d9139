v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
precharge.sch  bitline precharge and equaliser
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=PCHB}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPBL W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCHB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {restores a full write swing well inside the 50 ns low phase} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPBLB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=PCHB}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDDP}
T {matches MPBL} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPEQ W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=PCHB}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=BL}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDDP}
T {evens out the last tens of mV between the pair} 1060 -50 0 0 0.2 0.2 {}
