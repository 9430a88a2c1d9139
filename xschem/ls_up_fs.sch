v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ls_up_fs.sch  fail-safe up-shifter for PD
--------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -450 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=VSS}
T {With VDDL at 0 V both pull-downs are off and MFS2 pulls a high, so OUT reads power-down.} -400 -220 0 0 0.25 0.25 {}
T {Input drivers} -400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPD1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDL}
T {drives MN2 gate, 1 um} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=MND1 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {drives MN2 gate, 1 um} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MPD2 W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=d2}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDDL}
T {drives MN1 gate, 1.5x for lvt PMOS} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=MND2 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {drives MN1 gate, 1 um} 1040 50 0 0 0.2 0.2 {}
T {Mirror} -400 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN1 W=2 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=y}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=x}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}
T {lvt, 2/0.35 pulls y under 0.4 V at ss 0 C, VDDL 0.8 V} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l21 lab=x}
C {lab_pin.sym} 340 400 0 0 {name=l22 lab=ob}
C {lab_pin.sym} 380 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 400 0 1 {name=l24 lab=VSS}
T {cut device, off once ob falls, so no static current} 320 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 400 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l25 lab=VDDH}
C {lab_pin.sym} 700 400 0 0 {name=l26 lab=y}
C {lab_pin.sym} 740 430 0 1 {name=l27 lab=y}
C {lab_pin.sym} 740 400 0 1 {name=l28 lab=VDDH}
T {mirror input diode, hvt min size so y swings low} 680 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 400 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l29 lab=VDDH}
C {lab_pin.sym} 1060 400 0 0 {name=l30 lab=y}
C {lab_pin.sym} 1100 430 0 1 {name=l31 lab=a}
C {lab_pin.sym} 1100 400 0 1 {name=l32 lab=VDDH}
T {mirror output, 5x MP1 for the rising edge, hvt for leakage} 1040 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=MD W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l33 lab=a}
C {lab_pin.sym} 1420 400 0 0 {name=l34 lab=y}
C {lab_pin.sym} 1460 430 0 1 {name=l35 lab=y}
C {lab_pin.sym} 1460 400 0 1 {name=l36 lab=VDDH}
T {diode a to y, holds MP2 off while a is high} 1400 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 400 0 0 {name=MPY W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l37 lab=VDDH}
C {lab_pin.sym} 1780 400 0 0 {name=l38 lab=a}
C {lab_pin.sym} 1820 430 0 1 {name=l39 lab=y}
C {lab_pin.sym} 1820 400 0 1 {name=l40 lab=VDDH}
T {weak y reset while a is low, long so MN1 wins} 1760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 400 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 370 0 1 {name=l41 lab=a}
C {lab_pin.sym} 2140 400 0 0 {name=l42 lab=d1}
C {lab_pin.sym} 2180 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2180 400 0 1 {name=l44 lab=VSS}
T {lvt, 2/0.15 pulls a down through MK and MP2} 2120 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 400 0 0 {name=MK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 370 0 1 {name=l45 lab=VDDH}
C {lab_pin.sym} 2500 400 0 0 {name=l46 lab=ab}
C {lab_pin.sym} 2540 430 0 1 {name=l47 lab=a}
C {lab_pin.sym} 2540 400 0 1 {name=l48 lab=VDDH}
T {weak keeper, long so MN2 overpowers it at ss} 2480 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2880 400 0 0 {name=MFS1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2900 370 0 1 {name=l49 lab=VDDH}
C {lab_pin.sym} 2860 400 0 0 {name=l50 lab=fs}
C {lab_pin.sym} 2900 430 0 1 {name=l51 lab=fs}
C {lab_pin.sym} 2900 400 0 1 {name=l52 lab=VDDH}
T {diode drop keeps MFS2 off with VDDL up} 2840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3240 400 0 0 {name=MFS2 W=0.42 L=2.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3260 370 0 1 {name=l53 lab=fs}
C {lab_pin.sym} 3220 400 0 0 {name=l54 lab=VDDL}
C {lab_pin.sym} 3260 430 0 1 {name=l55 lab=a}
C {lab_pin.sym} 3260 400 0 1 {name=l56 lab=VDDH}
T {weak fail-safe pull-up, on only without VDDL} 3200 450 0 0 0.2 0.2 {}
T {Balancing inverters} -400 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=VDDH}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=a}
C {lab_pin.sym} 20 830 0 1 {name=l59 lab=ab}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=VDDH}
T {balancing inverter, hvt for leakage} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l61 lab=ab}
C {lab_pin.sym} 340 800 0 0 {name=l62 lab=a}
C {lab_pin.sym} 380 830 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 380 800 0 1 {name=l64 lab=VSS}
T {balancing inverter, min size} 320 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 800 0 0 {name=MPI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l65 lab=VDDH}
C {lab_pin.sym} 700 800 0 0 {name=l66 lab=ab}
C {lab_pin.sym} 740 830 0 1 {name=l67 lab=c}
C {lab_pin.sym} 740 800 0 1 {name=l68 lab=VDDH}
T {balancing inverter, hvt for leakage} 680 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l69 lab=c}
C {lab_pin.sym} 1060 800 0 0 {name=l70 lab=ab}
C {lab_pin.sym} 1100 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1100 800 0 1 {name=l72 lab=VSS}
T {balancing inverter, min size} 1040 850 0 0 0.2 0.2 {}
T {OR output stage} -400 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1200 0 0 {name=MPO1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l73 lab=VDDH}
C {lab_pin.sym} -20 1200 0 0 {name=l74 lab=c}
C {lab_pin.sym} 20 1230 0 1 {name=l75 lab=o1}
C {lab_pin.sym} 20 1200 0 1 {name=l76 lab=VDDH}
T {NOR stack, 4x for two in series} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 1200 0 0 {name=MPO2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l77 lab=o1}
C {lab_pin.sym} 340 1200 0 0 {name=l78 lab=a}
C {lab_pin.sym} 380 1230 0 1 {name=l79 lab=ob}
C {lab_pin.sym} 380 1200 0 1 {name=l80 lab=VDDH}
T {NOR stack, 4x for two in series} 320 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=MNO1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l81 lab=ob}
C {lab_pin.sym} 700 1200 0 0 {name=l82 lab=a}
C {lab_pin.sym} 740 1230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l84 lab=VSS}
T {NOR pull-down, min size} 680 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=MNO2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l85 lab=ob}
C {lab_pin.sym} 1060 1200 0 0 {name=l86 lab=c}
C {lab_pin.sym} 1100 1230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1100 1200 0 1 {name=l88 lab=VSS}
T {NOR pull-down, min size} 1040 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 1200 0 0 {name=MPO3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l89 lab=VDDH}
C {lab_pin.sym} 1420 1200 0 0 {name=l90 lab=ob}
C {lab_pin.sym} 1460 1230 0 1 {name=l91 lab=OUT}
C {lab_pin.sym} 1460 1200 0 1 {name=l92 lab=VDDH}
T {drives about 30 fF of flop clock pins} 1400 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MNO3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 1780 1200 0 0 {name=l94 lab=ob}
C {lab_pin.sym} 1820 1230 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l96 lab=VSS}
T {drives about 30 fF of flop clock pins} 1760 1250 0 0 0.2 0.2 {}
