v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
header.sch  VDDP power switch and its gate buffer
--------------------------------------------------------} -40 -580 0 0 0.3 0.3 {}
C {ipin.sym} -40 0 0 0 {name=p1 lab=HDR_ON}
C {iopin.sym} 2620 -30 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -40 -320 0 1 {name=p3 lab=VDDH}
C {iopin.sym} -40 240 0 1 {name=p4 lab=VSS}
T {Gate buffer} 60 -420 0 0 0.3 0.3 {}
T {turns the header off fast,} 210 -64 0 0 0.18 0.18 {}
T {hvt for the always-on leakage} 210 -46 0 0 0.18 0.18 {}
T {long, ramps the header on over a} 210 140 0 0 0.18 0.18 {}
T {few ns to soften the inrush} 210 158 0 0 0.18 0.18 {}
T {Header} 440 -420 0 0 0.3 0.3 {}
T {10 um of the 40 um header,} 550 -144 0 0 0.18 0.18 {}
T {hvt for power-down leakage} 550 -126 0 0 0.18 0.18 {}
T {as MH1} 770 -144 0 0 0.18 0.18 {}
T {as MH1} 990 -144 0 0 0.18 0.18 {}
T {as MH1} 1210 -144 0 0 0.18 0.18 {}
T {Decap} 1340 -200 0 0 0.3 0.3 {}
T {1.5 pF of gate decap, twelve hold} 1340 -156 0 0 0.18 0.18 {}
T {the precharge droop near 40 mV} 1340 -138 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -100 0 0 {name=MPG W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 100 0 0 {name=MNG W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -180 0 0 {name=MH1 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -180 0 0 {name=MH2 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -180 0 0 {name=MH3 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 -180 0 0 {name=MH4 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 1 0 {name=MC1 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 80 1 0 {name=MC2 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 1 0 {name=MC3 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 80 1 0 {name=MC4 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 1 0 {name=MC5 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 80 1 0 {name=MC6 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 80 1 0 {name=MC7 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 1 0 {name=MC8 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 80 1 0 {name=MC9 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 80 1 0 {name=MC10 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 80 1 0 {name=MC11 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 80 1 0 {name=MC12 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 280 0 0 0 {name=l1 sig_type=std_logic lab=gate}
N -40 0 140 0 {}
N 140 -100 140 0 {}
N 140 0 140 100 {}
N 180 -70 180 0 {}
N 180 0 180 70 {}
N 180 -130 180 -320 {}
N 180 -100 200 -100 {}
N 200 -100 200 -320 {}
N 180 130 180 240 {}
N 180 100 200 100 {}
N 200 100 200 240 {}
N 180 0 360 0 {}
N 360 0 360 -96 {}
N 520 -210 520 -320 {}
N 520 -180 540 -180 {}
N 540 -180 540 -320 {}
N 480 -180 480 -96 {}
N 520 -150 520 -30 {}
N 740 -210 740 -320 {}
N 740 -180 760 -180 {}
N 760 -180 760 -320 {}
N 700 -180 700 -96 {}
N 740 -150 740 -30 {}
N 960 -210 960 -320 {}
N 960 -180 980 -180 {}
N 980 -180 980 -320 {}
N 920 -180 920 -96 {}
N 960 -150 960 -30 {}
N 1180 -210 1180 -320 {}
N 1180 -180 1200 -180 {}
N 1200 -180 1200 -320 {}
N 1140 -180 1140 -96 {}
N 1180 -150 1180 -30 {}
N -40 -320 180 -320 {}
N 180 -320 200 -320 {}
N 200 -320 520 -320 {}
N 520 -320 540 -320 {}
N 540 -320 740 -320 {}
N 740 -320 760 -320 {}
N 760 -320 960 -320 {}
N 960 -320 980 -320 {}
N 980 -320 1180 -320 {}
N 1180 -320 1200 -320 {}
N 360 -96 480 -96 {}
N 480 -96 700 -96 {}
N 700 -96 920 -96 {}
N 920 -96 1140 -96 {}
N 1400 60 1400 -30 {}
N 1370 100 1400 100 {}
N 1400 100 1430 100 {}
N 1430 100 1430 240 {}
N 1500 60 1500 -30 {}
N 1470 100 1500 100 {}
N 1500 100 1530 100 {}
N 1530 100 1530 240 {}
N 1600 60 1600 -30 {}
N 1570 100 1600 100 {}
N 1600 100 1630 100 {}
N 1630 100 1630 240 {}
N 1700 60 1700 -30 {}
N 1670 100 1700 100 {}
N 1700 100 1730 100 {}
N 1730 100 1730 240 {}
N 1800 60 1800 -30 {}
N 1770 100 1800 100 {}
N 1800 100 1830 100 {}
N 1830 100 1830 240 {}
N 1900 60 1900 -30 {}
N 1870 100 1900 100 {}
N 1900 100 1930 100 {}
N 1930 100 1930 240 {}
N 2000 60 2000 -30 {}
N 1970 100 2000 100 {}
N 2000 100 2030 100 {}
N 2030 100 2030 240 {}
N 2100 60 2100 -30 {}
N 2070 100 2100 100 {}
N 2100 100 2130 100 {}
N 2130 100 2130 240 {}
N 2200 60 2200 -30 {}
N 2170 100 2200 100 {}
N 2200 100 2230 100 {}
N 2230 100 2230 240 {}
N 2300 60 2300 -30 {}
N 2270 100 2300 100 {}
N 2300 100 2330 100 {}
N 2330 100 2330 240 {}
N 2400 60 2400 -30 {}
N 2370 100 2400 100 {}
N 2400 100 2430 100 {}
N 2430 100 2430 240 {}
N 2500 60 2500 -30 {}
N 2470 100 2500 100 {}
N 2500 100 2530 100 {}
N 2530 100 2530 240 {}
N 520 -30 740 -30 {}
N 740 -30 960 -30 {}
N 960 -30 1180 -30 {}
N 1180 -30 1400 -30 {}
N 1400 -30 1500 -30 {}
N 1500 -30 1600 -30 {}
N 1600 -30 1700 -30 {}
N 1700 -30 1800 -30 {}
N 1800 -30 1900 -30 {}
N 1900 -30 2000 -30 {}
N 2000 -30 2100 -30 {}
N 2100 -30 2200 -30 {}
N 2200 -30 2300 -30 {}
N 2300 -30 2400 -30 {}
N 2400 -30 2500 -30 {}
N 2500 -30 2620 -30 {}
N -40 240 180 240 {}
N 180 240 200 240 {}
N 200 240 1430 240 {}
N 1430 240 1530 240 {}
N 1530 240 1630 240 {}
N 1630 240 1730 240 {}
N 1730 240 1830 240 {}
N 1830 240 1930 240 {}
N 1930 240 2030 240 {}
N 2030 240 2130 240 {}
N 2130 240 2230 240 {}
N 2230 240 2330 240 {}
N 2330 240 2430 240 {}
N 2430 240 2530 240 {}
