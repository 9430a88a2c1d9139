v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
predecoder.sch  2-to-4 predecoder gated by EN
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=B1}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=B0}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -390 0 0 {name=p4 lab=P0}
C {opin.sym} -400 -360 0 0 {name=p5 lab=P1}
C {opin.sym} -400 -330 0 0 {name=p6 lab=P2}
C {opin.sym} -400 -300 0 0 {name=p7 lab=P3}
C {iopin.sym} -400 -270 0 0 {name=p8 lab=VDDP}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=B1}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=b1n}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDP}
T {address inverter, off the timing path} 80 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=b1n}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=B1}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {minimum, off the timing path} 80 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPI0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=B0}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=b0n}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VDDP}
T {as MPI1} 280 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=b0n}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=B0}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
T {as MNI1} 280 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPA00 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=n0}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VDDP}
T {NAND3 pull-up, n rises off the timing path} 680 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=MPA01 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -230 0 1 {name=l21 lab=VDDP}
C {lab_pin.sym} 730 -200 0 0 {name=l22 lab=b1n}
C {lab_pin.sym} 770 -170 0 1 {name=l23 lab=n0}
C {lab_pin.sym} 770 -200 0 1 {name=l24 lab=VDDP}
T {as MPA00} 830 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPA02 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 880 -200 0 0 {name=l26 lab=b0n}
C {lab_pin.sym} 920 -170 0 1 {name=l27 lab=n0}
C {lab_pin.sym} 920 -200 0 1 {name=l28 lab=VDDP}
T {as MPA00} 980 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNA00 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=n0}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=s0a}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=VSS}
T {EN nearest the output, it arrives last} 680 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MNA01 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l33 lab=s0a}
C {lab_pin.sym} 580 150 0 0 {name=l34 lab=b1n}
C {lab_pin.sym} 620 180 0 1 {name=l35 lab=s0b}
C {lab_pin.sym} 620 150 0 1 {name=l36 lab=VSS}
T {three in series at 3x width} 680 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNA02 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=s0b}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=b0n}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=VSS}
T {as MNA01} 680 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPO0 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 580 500 0 0 {name=l42 lab=n0}
C {lab_pin.sym} 620 530 0 1 {name=l43 lab=P0}
C {lab_pin.sym} 620 500 0 1 {name=l44 lab=VDDP}
T {drives 4 row NAND2 inputs and 40 um of wire} 680 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MNO0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l45 lab=P0}
C {lab_pin.sym} 580 700 0 0 {name=l46 lab=n0}
C {lab_pin.sym} 620 730 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l48 lab=VSS}
T {half of MPO0, P falls with WLEN} 680 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPA10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=VDDP}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 lab=VDDP}
T {as MPA00} 1280 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -200 0 0 {name=MPA11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -230 0 1 {name=l53 lab=VDDP}
C {lab_pin.sym} 1330 -200 0 0 {name=l54 lab=b1n}
C {lab_pin.sym} 1370 -170 0 1 {name=l55 lab=n1}
C {lab_pin.sym} 1370 -200 0 1 {name=l56 lab=VDDP}
T {as MPA00} 1430 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MPA12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l57 lab=VDDP}
C {lab_pin.sym} 1480 -200 0 0 {name=l58 lab=B0}
C {lab_pin.sym} 1520 -170 0 1 {name=l59 lab=n1}
C {lab_pin.sym} 1520 -200 0 1 {name=l60 lab=VDDP}
T {as MPA00} 1580 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNA10 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 1220 30 0 1 {name=l63 lab=s1a}
C {lab_pin.sym} 1220 0 0 1 {name=l64 lab=VSS}
T {as MNA00} 1280 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MNA11 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l65 lab=s1a}
C {lab_pin.sym} 1180 150 0 0 {name=l66 lab=b1n}
C {lab_pin.sym} 1220 180 0 1 {name=l67 lab=s1b}
C {lab_pin.sym} 1220 150 0 1 {name=l68 lab=VSS}
T {as MNA01} 1280 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNA12 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l69 lab=s1b}
C {lab_pin.sym} 1180 300 0 0 {name=l70 lab=B0}
C {lab_pin.sym} 1220 330 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l72 lab=VSS}
T {as MNA01} 1280 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MPO1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l73 lab=VDDP}
C {lab_pin.sym} 1180 500 0 0 {name=l74 lab=n1}
C {lab_pin.sym} 1220 530 0 1 {name=l75 lab=P1}
C {lab_pin.sym} 1220 500 0 1 {name=l76 lab=VDDP}
T {as MPO0} 1280 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MNO1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l77 lab=P1}
C {lab_pin.sym} 1180 700 0 0 {name=l78 lab=n1}
C {lab_pin.sym} 1220 730 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l80 lab=VSS}
T {as MNO0} 1280 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPA20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l81 lab=VDDP}
C {lab_pin.sym} 1780 -200 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 1820 -170 0 1 {name=l83 lab=n2}
C {lab_pin.sym} 1820 -200 0 1 {name=l84 lab=VDDP}
T {as MPA00} 1880 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -200 0 0 {name=MPA21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -230 0 1 {name=l85 lab=VDDP}
C {lab_pin.sym} 1930 -200 0 0 {name=l86 lab=B1}
C {lab_pin.sym} 1970 -170 0 1 {name=l87 lab=n2}
C {lab_pin.sym} 1970 -200 0 1 {name=l88 lab=VDDP}
T {as MPA00} 2030 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MPA22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l89 lab=VDDP}
C {lab_pin.sym} 2080 -200 0 0 {name=l90 lab=b0n}
C {lab_pin.sym} 2120 -170 0 1 {name=l91 lab=n2}
C {lab_pin.sym} 2120 -200 0 1 {name=l92 lab=VDDP}
T {as MPA00} 2180 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNA20 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l93 lab=n2}
C {lab_pin.sym} 1780 0 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 1820 30 0 1 {name=l95 lab=s2a}
C {lab_pin.sym} 1820 0 0 1 {name=l96 lab=VSS}
T {as MNA00} 1880 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MNA21 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l97 lab=s2a}
C {lab_pin.sym} 1780 150 0 0 {name=l98 lab=B1}
C {lab_pin.sym} 1820 180 0 1 {name=l99 lab=s2b}
C {lab_pin.sym} 1820 150 0 1 {name=l100 lab=VSS}
T {as MNA01} 1880 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNA22 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l101 lab=s2b}
C {lab_pin.sym} 1780 300 0 0 {name=l102 lab=b0n}
C {lab_pin.sym} 1820 330 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l104 lab=VSS}
T {as MNA01} 1880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MPO2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l105 lab=VDDP}
C {lab_pin.sym} 1780 500 0 0 {name=l106 lab=n2}
C {lab_pin.sym} 1820 530 0 1 {name=l107 lab=P2}
C {lab_pin.sym} 1820 500 0 1 {name=l108 lab=VDDP}
T {as MPO0} 1880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MNO2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l109 lab=P2}
C {lab_pin.sym} 1780 700 0 0 {name=l110 lab=n2}
C {lab_pin.sym} 1820 730 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1820 700 0 1 {name=l112 lab=VSS}
T {as MNO0} 1880 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MPA30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l113 lab=VDDP}
C {lab_pin.sym} 2380 -200 0 0 {name=l114 lab=EN}
C {lab_pin.sym} 2420 -170 0 1 {name=l115 lab=n3}
C {lab_pin.sym} 2420 -200 0 1 {name=l116 lab=VDDP}
T {as MPA00} 2480 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -200 0 0 {name=MPA31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -230 0 1 {name=l117 lab=VDDP}
C {lab_pin.sym} 2530 -200 0 0 {name=l118 lab=B1}
C {lab_pin.sym} 2570 -170 0 1 {name=l119 lab=n3}
C {lab_pin.sym} 2570 -200 0 1 {name=l120 lab=VDDP}
T {as MPA00} 2630 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=MPA32 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l121 lab=VDDP}
C {lab_pin.sym} 2680 -200 0 0 {name=l122 lab=B0}
C {lab_pin.sym} 2720 -170 0 1 {name=l123 lab=n3}
C {lab_pin.sym} 2720 -200 0 1 {name=l124 lab=VDDP}
T {as MPA00} 2780 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNA30 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l125 lab=n3}
C {lab_pin.sym} 2380 0 0 0 {name=l126 lab=EN}
C {lab_pin.sym} 2420 30 0 1 {name=l127 lab=s3a}
C {lab_pin.sym} 2420 0 0 1 {name=l128 lab=VSS}
T {as MNA00} 2480 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MNA31 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 0 1 {name=l129 lab=s3a}
C {lab_pin.sym} 2380 150 0 0 {name=l130 lab=B1}
C {lab_pin.sym} 2420 180 0 1 {name=l131 lab=s3b}
C {lab_pin.sym} 2420 150 0 1 {name=l132 lab=VSS}
T {as MNA01} 2480 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNA32 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l133 lab=s3b}
C {lab_pin.sym} 2380 300 0 0 {name=l134 lab=B0}
C {lab_pin.sym} 2420 330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l136 lab=VSS}
T {as MNA01} 2480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MPO3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l137 lab=VDDP}
C {lab_pin.sym} 2380 500 0 0 {name=l138 lab=n3}
C {lab_pin.sym} 2420 530 0 1 {name=l139 lab=P3}
C {lab_pin.sym} 2420 500 0 1 {name=l140 lab=VDDP}
T {as MPO0} 2480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MNO3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l141 lab=P3}
C {lab_pin.sym} 2380 700 0 0 {name=l142 lab=n3}
C {lab_pin.sym} 2420 730 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2420 700 0 1 {name=l144 lab=VSS}
T {as MNO0} 2480 660 0 0 0.2 0.2 {}
