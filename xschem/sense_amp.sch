v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
sense_amp.sch  latch sense amplifier and output latch
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=SBL}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=SBLB}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=SAE}
C {ipin.sym} -400 -405 0 0 {name=p8 lab=CLR}
C {opin.sym} -400 -390 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -360 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=dly1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {long L, the two stages set the gap between isolation and firing} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MND1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=dly1}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {as MPD1} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPD2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=dly1}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=dly2}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDDP}
T {as MPD1} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MND2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=dly2}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=dly1}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {as MPD1} 1560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPA1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=SAE}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=senb}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VDDP}
T {NAND2 of SAE and its delay, so firing starts late and stops early} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MPA2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l21 lab=VDDP}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=dly2}
C {lab_pin.sym} 520 430 0 1 {name=l23 lab=senb}
C {lab_pin.sym} 520 400 0 1 {name=l24 lab=VDDP}
T {as MPA1} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNA1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l25 lab=senb}
C {lab_pin.sym} 980 400 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 1020 430 0 1 {name=l27 lab=nand}
C {lab_pin.sym} 1020 400 0 1 {name=l28 lab=VSS}
T {stack of two, twice the width} 1060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNA2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l29 lab=nand}
C {lab_pin.sym} 1480 400 0 0 {name=l30 lab=dly2}
C {lab_pin.sym} 1520 430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l32 lab=VSS}
T {as MNA1} 1560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPS W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=senb}
C {lab_pin.sym} 20 830 0 1 {name=l35 lab=sen}
C {lab_pin.sym} 20 800 0 1 {name=l36 lab=VDDP}
T {drives the tail and both load stacks, about 6 fF} 60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MNS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l37 lab=sen}
C {lab_pin.sym} 480 800 0 0 {name=l38 lab=senb}
C {lab_pin.sym} 520 830 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l40 lab=VSS}
T {as MPS} 560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPO1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 980 800 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 1020 830 0 1 {name=l43 lab=nor}
C {lab_pin.sym} 1020 800 0 1 {name=l44 lab=VDDP}
T {NOR2 of SAE and its delay, so isolation starts early and ends late} 1060 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MPO2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l45 lab=nor}
C {lab_pin.sym} 1480 800 0 0 {name=l46 lab=dly2}
C {lab_pin.sym} 1520 830 0 1 {name=l47 lab=isob}
C {lab_pin.sym} 1520 800 0 1 {name=l48 lab=VDDP}
T {stack of two, twice the width} 1560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNO1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l49 lab=isob}
C {lab_pin.sym} -20 1200 0 0 {name=l50 lab=SAE}
C {lab_pin.sym} 20 1230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l52 lab=VSS}
T {as MPO1} 60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MNO2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l53 lab=isob}
C {lab_pin.sym} 480 1200 0 0 {name=l54 lab=dly2}
C {lab_pin.sym} 520 1230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 1200 0 1 {name=l56 lab=VSS}
T {as MPO1} 560 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l57 lab=VDDP}
C {lab_pin.sym} 980 1200 0 0 {name=l58 lab=isob}
C {lab_pin.sym} 1020 1230 0 1 {name=l59 lab=iso}
C {lab_pin.sym} 1020 1200 0 1 {name=l60 lab=VDDP}
T {drives the two isolation gates} 1060 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l61 lab=iso}
C {lab_pin.sym} 1480 1200 0 0 {name=l62 lab=isob}
C {lab_pin.sym} 1520 1230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 1200 0 1 {name=l64 lab=VSS}
T {as MPI} 1560 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPISO W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l65 lab=SBL}
C {lab_pin.sym} -20 1600 0 0 {name=l66 lab=iso}
C {lab_pin.sym} 20 1630 0 1 {name=l67 lab=sa}
C {lab_pin.sym} 20 1600 0 1 {name=l68 lab=VDDP}
T {cuts the latch from the bitline while it fires} 60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1600 0 0 {name=MPISOB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l69 lab=SBLB}
C {lab_pin.sym} 480 1600 0 0 {name=l70 lab=iso}
C {lab_pin.sym} 520 1630 0 1 {name=l71 lab=sab}
C {lab_pin.sym} 520 1600 0 1 {name=l72 lab=VDDP}
T {matches MPISO} 560 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MPL W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l73 lab=VDDP}
C {lab_pin.sym} 980 1600 0 0 {name=l74 lab=sab}
C {lab_pin.sym} 1020 1630 0 1 {name=l75 lab=sa}
C {lab_pin.sym} 1020 1600 0 1 {name=l76 lab=VDDP}
T {cross-coupled load, L of 0.3 for matching} 1060 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MPLB W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l77 lab=VDDP}
C {lab_pin.sym} 1480 1600 0 0 {name=l78 lab=sa}
C {lab_pin.sym} 1520 1630 0 1 {name=l79 lab=sab}
C {lab_pin.sym} 1520 1600 0 1 {name=l80 lab=VDDP}
T {matches MPL} 1560 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNL W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l81 lab=sa}
C {lab_pin.sym} -20 2000 0 0 {name=l82 lab=sab}
C {lab_pin.sym} 20 2030 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 20 2000 0 1 {name=l84 lab=VSS}
T {input pair, area sets the offset (about 10 mV sigma estimated)} 60 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MNLB W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l85 lab=sab}
C {lab_pin.sym} 480 2000 0 0 {name=l86 lab=sa}
C {lab_pin.sym} 520 2030 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 520 2000 0 1 {name=l88 lab=VSS}
T {matches MNL} 560 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=MNT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l89 lab=tail}
C {lab_pin.sym} 980 2000 0 0 {name=l90 lab=sen}
C {lab_pin.sym} 1020 2030 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 2000 0 1 {name=l92 lab=VSS}
T {tail, resolves 120 mV in well under 1 ns} 1060 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=MPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l93 lab=VDDP}
C {lab_pin.sym} 1480 2000 0 0 {name=l94 lab=sa}
C {lab_pin.sym} 1520 2030 0 1 {name=l95 lab=san}
C {lab_pin.sym} 1520 2000 0 1 {name=l96 lab=VDDP}
T {skewed low, ignores the dip of the winning node} 1560 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l97 lab=san}
C {lab_pin.sym} -20 2400 0 0 {name=l98 lab=sa}
C {lab_pin.sym} 20 2430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l100 lab=VSS}
T {as MPB} 60 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2400 0 0 {name=MPBB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l101 lab=VDDP}
C {lab_pin.sym} 480 2400 0 0 {name=l102 lab=sab}
C {lab_pin.sym} 520 2430 0 1 {name=l103 lab=sabn}
C {lab_pin.sym} 520 2400 0 1 {name=l104 lab=VDDP}
T {matches MPB, equal latch loads} 560 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=MNBB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 1 {name=l105 lab=sabn}
C {lab_pin.sym} 980 2400 0 0 {name=l106 lab=sab}
C {lab_pin.sym} 1020 2430 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1020 2400 0 1 {name=l108 lab=VSS}
T {matches MNB} 1060 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=MNSET W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l109 lab=mb}
C {lab_pin.sym} 1480 2400 0 0 {name=l110 lab=sabn}
C {lab_pin.sym} 1520 2430 0 1 {name=l111 lab=xset}
C {lab_pin.sym} 1520 2400 0 1 {name=l112 lab=VSS}
T {load stack, several times the keeper current} 1560 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MNSETE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l113 lab=xset}
C {lab_pin.sym} -20 2800 0 0 {name=l114 lab=sen}
C {lab_pin.sym} 20 2830 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l116 lab=VSS}
T {as MNSET} 60 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2800 0 0 {name=MNRST W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2770 0 1 {name=l117 lab=m}
C {lab_pin.sym} 480 2800 0 0 {name=l118 lab=san}
C {lab_pin.sym} 520 2830 0 1 {name=l119 lab=xrst}
C {lab_pin.sym} 520 2800 0 1 {name=l120 lab=VSS}
T {matches MNSET} 560 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2800 0 0 {name=MNRSTE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 1 {name=l121 lab=xrst}
C {lab_pin.sym} 980 2800 0 0 {name=l122 lab=sen}
C {lab_pin.sym} 1020 2830 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1020 2800 0 1 {name=l124 lab=VSS}
T {matches MNSET} 1060 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2800 0 0 {name=MPK W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 1 {name=l125 lab=VDDP}
C {lab_pin.sym} 1480 2800 0 0 {name=l126 lab=mb}
C {lab_pin.sym} 1520 2830 0 1 {name=l127 lab=m}
C {lab_pin.sym} 1520 2800 0 1 {name=l128 lab=VDDP}
T {weak keeper, lifts the losing side within 1 ns} 1560 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MNK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l129 lab=m}
C {lab_pin.sym} -20 3200 0 0 {name=l130 lab=mb}
C {lab_pin.sym} 20 3230 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 3200 0 1 {name=l132 lab=VSS}
T {keeper} 60 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3200 0 0 {name=MPKB W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3170 0 1 {name=l133 lab=VDDP}
C {lab_pin.sym} 480 3200 0 0 {name=l134 lab=m}
C {lab_pin.sym} 520 3230 0 1 {name=l135 lab=mb}
C {lab_pin.sym} 520 3200 0 1 {name=l136 lab=VDDP}
T {matches MPK} 560 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3200 0 0 {name=MNKB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 1 {name=l137 lab=mb}
C {lab_pin.sym} 980 3200 0 0 {name=l138 lab=m}
C {lab_pin.sym} 1020 3230 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1020 3200 0 1 {name=l140 lab=VSS}
T {matches MNK} 1060 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3200 0 0 {name=MPQ W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 1 {name=l141 lab=VDDP}
C {lab_pin.sym} 1480 3200 0 0 {name=l142 lab=mb}
C {lab_pin.sym} 1520 3230 0 1 {name=l143 lab=Q}
C {lab_pin.sym} 1520 3200 0 1 {name=l144 lab=VDDP}
T {drives the isolation gate and wire, about 10 fF} 1560 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MNQ W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l145 lab=Q}
C {lab_pin.sym} -20 3600 0 0 {name=l146 lab=mb}
C {lab_pin.sym} 20 3630 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l148 lab=VSS}
T {as MPQ} 60 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3600 0 0 {name=MPQB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3570 0 1 {name=l149 lab=VDDP}
C {lab_pin.sym} 480 3600 0 0 {name=l150 lab=m}
C {lab_pin.sym} 520 3630 0 1 {name=l151 lab=QB}
C {lab_pin.sym} 520 3600 0 1 {name=l152 lab=VDDP}
T {matches MPQ} 560 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3600 0 0 {name=MNQB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3570 0 1 {name=l153 lab=QB}
C {lab_pin.sym} 980 3600 0 0 {name=l154 lab=m}
C {lab_pin.sym} 1020 3630 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1020 3600 0 1 {name=l156 lab=VSS}
T {matches MNQ} 1060 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=MNCLR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3470 0 1 {name=l900 lab=m}
C {lab_pin.sym} -20 3500 0 0 {name=l901 lab=CLR}
C {lab_pin.sym} 20 3530 0 1 {name=l902 lab=VSS}
C {lab_pin.sym} 20 3500 0 1 {name=l903 lab=VSS}
T {clears Q while pch_hold is high, so DOUT wakes at 0; beats the 0.42/0.3 keeper} 60 3450 0 0 0.2 0.2 {}
