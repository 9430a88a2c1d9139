v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ls_up.sch  wide-range up-shifter with gated drivers
--------------------------------------------------------} 40 -560 0 0 0.3 0.3 {}
C {ipin.sym} 400 -270 0 0 {name=p1 lab=IN}
C {ipin.sym} 20 0 0 0 {name=p2 lab=PD}
C {opin.sym} 2840 0 0 0 {name=p3 lab=OUT}
C {iopin.sym} 40 -320 0 1 {name=p4 lab=VDDL}
C {iopin.sym} 900 -320 0 1 {name=p5 lab=VDDH}
C {iopin.sym} 40 320 0 1 {name=p6 lab=VSS}
T {VDDL input drivers} 40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -180 0 0 {name=MPP W=0.42 L=2.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {off in PD, 2 um long} 130 -144 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 180 0 0 {name=MNP W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {PD inverter, minimum} 130 216 0 0 0.18 0.18 {}
N 80 -180 80 0 {}
N 80 0 80 180 {}
N 20 0 80 0 {}
N 120 -150 120 60 {}
N 120 60 120 150 {}
N 120 -210 120 -320 {}
N 120 -180 140 -180 {}
N 140 -180 140 -320 {}
N 120 210 120 320 {}
N 120 180 140 180 {}
N 140 180 140 320 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -180 0 0 {name=MPA2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {d1 high in PD} 350 -144 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -180 0 0 {name=MPA1 W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {sets the falling edge} 490 -144 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 0 0 0 {name=MNA1 W=2.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {NAND stack, two in series} 490 36 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 100 0 0 {name=MNA2 W=2.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {NAND stack, two in series} 490 136 0 0 0.18 0.18 {}
N 120 60 280 60 {}
N 300 -180 280 -180 {}
N 280 -180 280 60 {}
N 280 60 280 100 {}
N 280 100 440 100 {}
C {lab_wire.sym} 200 60 0 0 {name=l1 sig_type=std_logic lab=pdb}
N 400 -270 400 -180 {}
N 400 -180 440 -180 {}
N 400 -180 400 0 {}
N 400 0 440 0 {}
N 340 -150 340 -120 {}
N 340 -120 480 -120 {}
N 480 -150 480 -120 {}
N 480 -120 480 -90 {}
N 480 -90 480 -30 {}
N 480 30 480 70 {}
C {lab_wire.sym} 480 50 0 1 {name=l2 sig_type=std_logic lab=na}
N 480 0 500 0 {}
N 500 0 500 100 {}
N 480 100 500 100 {}
N 500 100 500 320 {}
N 480 130 480 320 {}
N 340 -210 340 -320 {}
N 340 -180 360 -180 {}
N 360 -180 360 -320 {}
N 480 -210 480 -320 {}
N 480 -180 500 -180 {}
N 500 -180 500 -320 {}
C {lab_wire.sym} 520 -90 0 0 {name=l3 sig_type=std_logic lab=d1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -180 0 0 {name=MPD2 W=3.0 L=1.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {off in PD, 1.1 um long, 3 um wide} 630 -144 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 180 0 0 {name=MND2 W=1.0 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {drives MN1 gate} 630 216 0 0 0.18 0.18 {}
N 480 -90 560 -90 {}
N 580 -180 560 -180 {}
N 560 -180 560 -90 {}
N 560 -90 560 180 {}
N 560 180 580 180 {}
N 620 -150 620 0 {}
N 620 0 620 150 {}
N 620 -210 620 -320 {}
N 620 -180 640 -180 {}
N 640 -180 640 -320 {}
N 620 210 620 320 {}
N 620 180 640 180 {}
N 640 180 640 320 {}
C {lab_wire.sym} 760 0 0 0 {name=l4 sig_type=std_logic lab=d2}
N 620 0 1200 0 {}
T {Modified Wilson current mirror} 900 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 -200 0 0 {name=MPY W=0.42 L=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {y reset while a is low, weak} 990 -164 0 0 0.18 0.18 {}
C {lab_pin.sym} 940 -200 0 0 {name=l5 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1260 -200 0 1 {name=MP1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {mirror input diode, one unit finger} 1230 -164 0 1 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 -200 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {mirror output, four fingers of MP1, drawn about it} 1510 -164 0 0 0.18 0.18 {}
N 1280 -200 1340 -200 {}
N 1340 -200 1460 -200 {}
N 1340 -200 1340 -120 {}
N 980 -170 980 -120 {}
N 980 -120 1240 -120 {}
N 1240 -170 1240 -120 {}
N 1240 -120 1340 -120 {}
C {lab_wire.sym} 1100 -120 0 0 {name=l6 sig_type=std_logic lab=y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 0 0 0 {name=MN1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pull-down, sets the rise at low VDDL} 1000 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 100 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {cut device, off once ob falls} 1000 140 0 0 0.18 0.18 {}
C {lab_pin.sym} 1200 100 0 0 {name=l7 sig_type=std_logic lab=ob}
N 1240 -120 1240 -30 {}
N 1240 30 1240 70 {}
C {lab_wire.sym} 1240 50 0 1 {name=l8 sig_type=std_logic lab=x}
N 1240 0 1260 0 {}
N 1260 0 1260 100 {}
N 1240 100 1260 100 {}
N 1260 100 1260 320 {}
N 1240 130 1240 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -40 0 0 {name=MD W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode from a to y,} 1410 30 0 0 0.18 0.18 {}
T {holds MP2 off while a is high} 1410 48 0 0 0.18 0.18 {}
N 1340 -120 1340 -40 {}
N 1340 -40 1360 -40 {}
N 1340 -40 1340 10 {}
N 1340 10 1400 10 {}
N 1400 10 1400 -10 {}
N 1400 -40 1420 -40 {}
C {lab_pin.sym} 1420 -40 0 1 {name=l9 sig_type=std_logic lab=VDDH}
N 1400 -70 1400 -100 {}
N 1400 -100 1500 -100 {}
N 1500 -170 1500 -140 {}
N 1500 -140 1500 -100 {}
N 1500 -100 1500 20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 100 0 0 {name=MN2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pull-down, sets the fall at low VDDL} 1510 150 0 0 0.18 0.18 {}
C {lab_pin.sym} 1460 100 0 0 {name=l10 sig_type=std_logic lab=d1}
N 1500 20 1500 70 {}
N 1500 130 1500 320 {}
N 1500 100 1520 100 {}
N 1520 100 1520 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 1 {name=MK W=0.42 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper, long so MN2 wins} 1770 -164 0 1 0.18 0.18 {}
C {lab_pin.sym} 1820 -200 0 1 {name=l11 sig_type=std_logic lab=ab}
N 1780 -170 1780 -140 {}
N 1780 -140 1500 -140 {}
N 1780 -230 1780 -320 {}
N 1780 -200 1760 -200 {}
N 1760 -200 1760 -320 {}
N 980 -230 980 -320 {}
N 980 -200 1000 -200 {}
N 1000 -200 1000 -320 {}
N 1240 -230 1240 -320 {}
N 1240 -200 1220 -200 {}
N 1220 -200 1220 -320 {}
N 1500 -230 1500 -320 {}
N 1500 -200 1520 -200 {}
N 1520 -200 1520 -320 {}
C {lab_wire.sym} 1640 20 0 0 {name=l12 sig_type=std_logic lab=a}
N 1500 20 1880 20 {}
T {Balancing inverters} 1860 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -200 0 0 {name=MPI1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {1.5x with MNI2 for the skew at 1.2 V} 1930 -164 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1930 236 0 0 0.18 0.18 {}
N 1880 -200 1880 20 {}
N 1880 20 1880 200 {}
N 1920 -170 1920 0 {}
N 1920 0 1920 170 {}
N 1920 0 2080 0 {}
C {lab_wire.sym} 2000 0 0 0 {name=l13 sig_type=std_logic lab=ab}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -200 0 0 {name=MPI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {hvt for leakage} 2130 -164 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MNI2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {2x with MPI1 for the skew at 1.2 V} 2130 236 0 0 0.18 0.18 {}
N 2080 -200 2080 -200 {}
N 2080 -200 2080 0 {}
N 2080 0 2080 200 {}
N 2080 200 2080 200 {}
N 2120 -170 2120 0 {}
N 2120 0 2120 170 {}
N 1920 -230 1920 -320 {}
N 1920 -200 1940 -200 {}
N 1940 -200 1940 -320 {}
N 2120 -230 2120 -320 {}
N 2120 -200 2140 -200 {}
N 2140 -200 2140 -320 {}
N 1920 230 1920 320 {}
N 1920 200 1940 200 {}
N 1940 200 1940 320 {}
N 2120 230 2120 320 {}
N 2120 200 2140 200 {}
N 2140 200 2140 320 {}
T {OR output stage} 2260 -420 0 0 0.3 0.3 {}
N 2120 0 2260 0 {}
C {lab_wire.sym} 2200 0 0 0 {name=l14 sig_type=std_logic lab=c}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2380 -230 0 0 {name=MPO1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {NOR stack, two in series} 2410 -194 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2380 -130 0 0 {name=MPO2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {NOR stack, two in series} 2410 -94 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 150 0 0 {name=MNO2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NOR pull-down} 2310 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=MNO1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NOR pull-down} 2530 200 0 0 0.18 0.18 {}
N 2360 -230 2260 -230 {}
N 2260 -230 2260 0 {}
N 2260 0 2260 150 {}
N 2260 150 2260 150 {}
C {lab_pin.sym} 2360 -130 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 2480 150 0 0 {name=l16 sig_type=std_logic lab=a}
N 2400 -200 2400 -160 {}
C {lab_wire.sym} 2400 -180 0 1 {name=l17 sig_type=std_logic lab=o1}
N 2400 -130 2420 -130 {}
N 2420 -130 2420 -230 {}
N 2400 -100 2400 60 {}
N 2300 120 2300 60 {}
N 2300 60 2400 60 {}
N 2400 60 2520 60 {}
N 2520 60 2520 120 {}
N 2520 60 2640 60 {}
C {lab_wire.sym} 2580 60 0 0 {name=l18 sig_type=std_logic lab=ob}
N 2400 -260 2400 -320 {}
N 2400 -230 2420 -230 {}
N 2420 -230 2420 -320 {}
N 2300 180 2300 320 {}
N 2300 150 2320 150 {}
N 2320 150 2320 320 {}
N 2520 180 2520 320 {}
N 2520 150 2540 150 {}
N 2540 150 2540 320 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2680 -180 0 0 {name=MPO3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {drives about 30 fF} 2710 -144 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 180 0 0 {name=MNO3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives about 30 fF} 2710 216 0 0 0.18 0.18 {}
N 2660 -180 2640 -180 {}
N 2640 -180 2640 60 {}
N 2640 60 2640 180 {}
N 2640 180 2660 180 {}
N 2700 -150 2700 0 {}
N 2700 0 2700 150 {}
N 2700 0 2840 0 {}
N 2700 -210 2700 -320 {}
N 2700 -180 2720 -180 {}
N 2720 -180 2720 -320 {}
N 2700 210 2700 320 {}
N 2700 180 2720 180 {}
N 2720 180 2720 320 {}
N 40 -320 120 -320 {}
N 120 -320 140 -320 {}
N 140 -320 340 -320 {}
N 340 -320 360 -320 {}
N 360 -320 480 -320 {}
N 480 -320 500 -320 {}
N 500 -320 620 -320 {}
N 620 -320 640 -320 {}
N 900 -320 980 -320 {}
N 980 -320 1000 -320 {}
N 1000 -320 1220 -320 {}
N 1220 -320 1240 -320 {}
N 1240 -320 1500 -320 {}
N 1500 -320 1520 -320 {}
N 1520 -320 1760 -320 {}
N 1760 -320 1780 -320 {}
N 1780 -320 1920 -320 {}
N 1920 -320 1940 -320 {}
N 1940 -320 2120 -320 {}
N 2120 -320 2140 -320 {}
N 2140 -320 2400 -320 {}
N 2400 -320 2420 -320 {}
N 2420 -320 2700 -320 {}
N 2700 -320 2720 -320 {}
N 40 320 120 320 {}
N 120 320 140 320 {}
N 140 320 480 320 {}
N 480 320 500 320 {}
N 500 320 620 320 {}
N 620 320 640 320 {}
N 640 320 1240 320 {}
N 1240 320 1260 320 {}
N 1260 320 1500 320 {}
N 1500 320 1520 320 {}
N 1520 320 1920 320 {}
N 1920 320 1940 320 {}
N 1940 320 2120 320 {}
N 2120 320 2140 320 {}
N 2140 320 2300 320 {}
N 2300 320 2320 320 {}
N 2320 320 2520 320 {}
N 2520 320 2540 320 {}
N 2540 320 2700 320 {}
N 2700 320 2720 320 {}
T {PD high forces d1 high and d2 low, the IN-low state, so OUT stays low.} 40 420 0 0 0.25 0.25 {}
