v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
header.sch  VDDP power switch and its gate buffer
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=HDR_ON}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=VDDH}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=MPG W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDH}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=HDR_ON}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=gate}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDH}
T {turns the header off fast, hvt for the always-on leakage} 80 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNG W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=gate}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=HDR_ON}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {long, ramps the header on over a few ns to soften the inrush} 80 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -200 0 0 {name=MH1 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=VDDH}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=VDDP}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VDDH}
T {10 um of the 40 um header, hvt for power-down leakage} 480 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -200 0 0 {name=MH2 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l13 lab=VDDH}
C {lab_pin.sym} 680 -200 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 720 -170 0 1 {name=l15 lab=VDDP}
C {lab_pin.sym} 720 -200 0 1 {name=l16 lab=VDDH}
T {as MH1} 780 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -200 0 0 {name=MH3 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l17 lab=VDDH}
C {lab_pin.sym} 980 -200 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1020 -170 0 1 {name=l19 lab=VDDP}
C {lab_pin.sym} 1020 -200 0 1 {name=l20 lab=VDDH}
T {as MH1} 1080 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -200 0 0 {name=MH4 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l21 lab=VDDH}
C {lab_pin.sym} 1280 -200 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 1320 -170 0 1 {name=l23 lab=VDDP}
C {lab_pin.sym} 1320 -200 0 1 {name=l24 lab=VDDH}
T {as MH1} 1380 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MC1 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=VSS}
T {1.5 pF of gate decap, twelve hold the precharge droop near 40 mV} 480 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MC2 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=VDDP}
C {lab_pin.sym} 720 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l32 lab=VSS}
T {as MC1} 780 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MC3 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=VDDP}
C {lab_pin.sym} 1020 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l36 lab=VSS}
T {as MC1} 1080 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MC4 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l38 lab=VDDP}
C {lab_pin.sym} 1320 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l40 lab=VSS}
T {as MC1} 1380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MC5 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=VDDP}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=VSS}
T {as MC1} 1680 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MC6 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1880 200 0 0 {name=l46 lab=VDDP}
C {lab_pin.sym} 1920 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1920 200 0 1 {name=l48 lab=VSS}
T {as MC1} 1980 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MC7 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2180 200 0 0 {name=l50 lab=VDDP}
C {lab_pin.sym} 2220 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2220 200 0 1 {name=l52 lab=VSS}
T {as MC1} 2280 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MC8 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2480 200 0 0 {name=l54 lab=VDDP}
C {lab_pin.sym} 2520 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2520 200 0 1 {name=l56 lab=VSS}
T {as MC1} 2580 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MC9 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2780 200 0 0 {name=l58 lab=VDDP}
C {lab_pin.sym} 2820 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2820 200 0 1 {name=l60 lab=VSS}
T {as MC1} 2880 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 200 0 0 {name=MC10 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 170 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 3080 200 0 0 {name=l62 lab=VDDP}
C {lab_pin.sym} 3120 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 3120 200 0 1 {name=l64 lab=VSS}
T {as MC1} 3180 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MC11 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 3380 200 0 0 {name=l66 lab=VDDP}
C {lab_pin.sym} 3420 230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 3420 200 0 1 {name=l68 lab=VSS}
T {as MC1} 3480 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 200 0 0 {name=MC12 W=40 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 170 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 3680 200 0 0 {name=l70 lab=VDDP}
C {lab_pin.sym} 3720 230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 3720 200 0 1 {name=l72 lab=VSS}
T {as MC1} 3780 160 0 0 0.2 0.2 {}
