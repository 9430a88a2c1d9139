v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
delay_chain.sch  sense-enable delay from WLEN
--------------------------------------------------------} -40 -460 0 0 0.3 0.3 {}
C {ipin.sym} -40 0 0 0 {name=p1 lab=IN}
C {opin.sym} 1460 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -40 -220 0 1 {name=p3 lab=VDDP}
C {iopin.sym} -40 220 0 1 {name=p4 lab=VSS}
T {Slow stages} 100 -320 0 0 0.3 0.3 {}
T {Output stage} 1200 -320 0 0 0.3 0.3 {}
T {long L sets the stage delay} 100 -276 0 0 0.18 0.18 {}
T {sharp edge into the SAE gate} 1200 -276 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -100 0 0 {name=MP1 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 100 0 0 {name=MN1 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -100 0 0 {name=MP2 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=MN2 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP3 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN3 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -100 0 0 {name=MP4 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MN4 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -100 0 0 {name=MP5 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MN5 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -100 0 0 {name=MP6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 100 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 260 0 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_wire.sym} 480 0 0 0 {name=l2 sig_type=std_logic lab=n2}
C {lab_wire.sym} 700 0 0 0 {name=l3 sig_type=std_logic lab=n3}
C {lab_wire.sym} 920 0 0 0 {name=l4 sig_type=std_logic lab=n4}
C {lab_wire.sym} 1140 0 0 0 {name=l5 sig_type=std_logic lab=n5}
N -40 0 140 0 {}
N 140 -100 140 0 {}
N 140 0 140 100 {}
N 180 -70 180 0 {}
N 180 0 180 70 {}
N 180 -130 180 -220 {}
N 180 -100 200 -100 {}
N 200 -100 200 -220 {}
N 180 130 180 220 {}
N 180 100 200 100 {}
N 200 100 200 220 {}
N 180 0 360 0 {}
N 360 -100 360 0 {}
N 360 0 360 100 {}
N 400 -70 400 0 {}
N 400 0 400 70 {}
N 400 -130 400 -220 {}
N 400 -100 420 -100 {}
N 420 -100 420 -220 {}
N 400 130 400 220 {}
N 400 100 420 100 {}
N 420 100 420 220 {}
N 400 0 580 0 {}
N 580 -100 580 0 {}
N 580 0 580 100 {}
N 620 -70 620 0 {}
N 620 0 620 70 {}
N 620 -130 620 -220 {}
N 620 -100 640 -100 {}
N 640 -100 640 -220 {}
N 620 130 620 220 {}
N 620 100 640 100 {}
N 640 100 640 220 {}
N 620 0 800 0 {}
N 800 -100 800 0 {}
N 800 0 800 100 {}
N 840 -70 840 0 {}
N 840 0 840 70 {}
N 840 -130 840 -220 {}
N 840 -100 860 -100 {}
N 860 -100 860 -220 {}
N 840 130 840 220 {}
N 840 100 860 100 {}
N 860 100 860 220 {}
N 840 0 1020 0 {}
N 1020 -100 1020 0 {}
N 1020 0 1020 100 {}
N 1060 -70 1060 0 {}
N 1060 0 1060 70 {}
N 1060 -130 1060 -220 {}
N 1060 -100 1080 -100 {}
N 1080 -100 1080 -220 {}
N 1060 130 1060 220 {}
N 1060 100 1080 100 {}
N 1080 100 1080 220 {}
N 1060 0 1240 0 {}
N 1240 -100 1240 0 {}
N 1240 0 1240 100 {}
N 1280 -70 1280 0 {}
N 1280 0 1280 70 {}
N 1280 -130 1280 -220 {}
N 1280 -100 1300 -100 {}
N 1300 -100 1300 -220 {}
N 1280 130 1280 220 {}
N 1280 100 1300 100 {}
N 1300 100 1300 220 {}
N 1280 0 1460 0 {}
N -40 -220 180 -220 {}
N 180 -220 200 -220 {}
N 200 -220 400 -220 {}
N 400 -220 420 -220 {}
N 420 -220 620 -220 {}
N 620 -220 640 -220 {}
N 640 -220 840 -220 {}
N 840 -220 860 -220 {}
N 860 -220 1060 -220 {}
N 1060 -220 1080 -220 {}
N 1080 -220 1280 -220 {}
N 1280 -220 1300 -220 {}
N -40 220 180 220 {}
N 180 220 200 220 {}
N 200 220 400 220 {}
N 400 220 420 220 {}
N 420 220 620 220 {}
N 620 220 640 220 {}
N 640 220 840 220 {}
N 840 220 860 220 {}
N 860 220 1060 220 {}
N 1060 220 1080 220 {}
N 1080 220 1280 220 {}
N 1280 220 1300 220 {}
