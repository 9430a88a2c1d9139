v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
predecoder.sch  2-to-4 predecoder gated by EN
--------------------------------------------------------} -40 -620 0 0 0.3 0.3 {}
C {ipin.sym} -40 0 0 0 {name=p1 lab=B1}
C {ipin.sym} -40 800 0 0 {name=p2 lab=B0}
C {ipin.sym} 460 0 0 0 {name=p3 lab=EN}
C {opin.sym} 1480 0 0 0 {name=p4 lab=P0}
C {opin.sym} 2700 0 0 0 {name=p5 lab=P1}
C {opin.sym} 1480 800 0 0 {name=p6 lab=P2}
C {opin.sym} 2700 800 0 0 {name=p7 lab=P3}
C {iopin.sym} -40 -300 0 1 {name=p8 lab=VDDP}
C {iopin.sym} -40 340 0 1 {name=p9 lab=VSS}
T {Address inverters} 40 -400 0 0 0.3 0.3 {}
T {address inverter,} 210 -84 0 0 0.18 0.18 {}
T {off the timing path} 210 -66 0 0 0.18 0.18 {}
T {minimum, off the} 210 160 0 0 0.18 0.18 {}
T {timing path} 210 178 0 0 0.18 0.18 {}
T {P0 NAND3 and driver} 500 -400 0 0 0.3 0.3 {}
T {NAND3 pull-up, n rises} 610 -124 0 0 0.18 0.18 {}
T {off the timing path} 610 -106 0 0 0.18 0.18 {}
T {as MPA00} 850 -124 0 0 0.18 0.18 {}
T {as MPA00} 1090 -124 0 0 0.18 0.18 {}
T {EN nearest the output,} 1090 40 0 0 0.18 0.18 {}
T {it arrives last} 1090 58 0 0 0.18 0.18 {}
T {three in series} 1090 160 0 0 0.18 0.18 {}
T {at 3x width} 1090 178 0 0 0.18 0.18 {}
T {as MNA01} 1090 280 0 0 0.18 0.18 {}
T {drives 4 row NAND2 inputs} 1390 -84 0 0 0.18 0.18 {}
T {and 40 um of wire} 1390 -66 0 0 0.18 0.18 {}
T {half of MPO0,} 1390 160 0 0 0.18 0.18 {}
T {P falls with WLEN} 1390 178 0 0 0.18 0.18 {}
T {P1 NAND3 and driver} 1720 -400 0 0 0.3 0.3 {}
T {as MPA00} 1830 -124 0 0 0.18 0.18 {}
T {as MPA00} 2070 -124 0 0 0.18 0.18 {}
T {as MPA00} 2310 -124 0 0 0.18 0.18 {}
T {as MNA00} 2310 40 0 0 0.18 0.18 {}
T {as MNA01} 2310 160 0 0 0.18 0.18 {}
T {as MNA01} 2310 280 0 0 0.18 0.18 {}
T {as MPO0} 2610 -84 0 0 0.18 0.18 {}
T {as MNO0} 2610 160 0 0 0.18 0.18 {}
T {as MPI1} 210 716 0 0 0.18 0.18 {}
T {as MNI1} 210 960 0 0 0.18 0.18 {}
T {P2 NAND3 and driver} 500 400 0 0 0.3 0.3 {}
T {as MPA00} 610 676 0 0 0.18 0.18 {}
T {as MPA00} 850 676 0 0 0.18 0.18 {}
T {as MPA00} 1090 676 0 0 0.18 0.18 {}
T {as MNA00} 1090 840 0 0 0.18 0.18 {}
T {as MNA01} 1090 960 0 0 0.18 0.18 {}
T {as MNA01} 1090 1080 0 0 0.18 0.18 {}
T {as MPO0} 1390 716 0 0 0.18 0.18 {}
T {as MNO0} 1390 960 0 0 0.18 0.18 {}
T {P3 NAND3 and driver} 1720 400 0 0 0.3 0.3 {}
T {as MPA00} 1830 676 0 0 0.18 0.18 {}
T {as MPA00} 2070 676 0 0 0.18 0.18 {}
T {as MPA00} 2310 676 0 0 0.18 0.18 {}
T {as MNA00} 2310 840 0 0 0.18 0.18 {}
T {as MNA01} 2310 960 0 0 0.18 0.18 {}
T {as MNA01} 2310 1080 0 0 0.18 0.18 {}
T {as MPO0} 2610 716 0 0 0.18 0.18 {}
T {as MNO0} 2610 960 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -120 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 120 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 680 0 0 {name=MPI0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 920 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -160 0 0 {name=MPA00 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MPA01 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -160 0 0 {name=MPA02 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNA00 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 120 0 0 {name=MNA01 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=MNA02 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -120 0 0 {name=MPO0 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 120 0 0 {name=MNO0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -160 0 0 {name=MPA10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -160 0 0 {name=MPA11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -160 0 0 {name=MPA12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 0 0 0 {name=MNA10 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 120 0 0 {name=MNA11 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 240 0 0 {name=MNA12 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -120 0 0 {name=MPO1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 120 0 0 {name=MNO1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 640 0 0 {name=MPA20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 640 0 0 {name=MPA21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 640 0 0 {name=MPA22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MNA20 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 920 0 0 {name=MNA21 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=MNA22 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 680 0 0 {name=MPO2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 920 0 0 {name=MNO2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 640 0 0 {name=MPA30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 640 0 0 {name=MPA31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 640 0 0 {name=MPA32 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 800 0 0 {name=MNA30 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 920 0 0 {name=MNA31 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 1040 0 0 {name=MNA32 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 680 0 0 {name=MPO3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 920 0 0 {name=MNO3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 0 1 {name=l1 sig_type=std_logic lab=b1n}
C {lab_wire.sym} 940 -80 0 0 {name=l2 sig_type=std_logic lab=n0}
C {lab_wire.sym} 1060 60 0 0 {name=l3 sig_type=std_logic lab=s0a}
C {lab_wire.sym} 1060 180 0 0 {name=l4 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 740 -160 0 0 {name=l5 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 960 120 0 0 {name=l6 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 980 -160 0 0 {name=l7 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 960 240 0 0 {name=l8 sig_type=std_logic lab=b0n}
C {lab_wire.sym} 2160 -80 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_wire.sym} 2280 60 0 0 {name=l10 sig_type=std_logic lab=s1a}
C {lab_wire.sym} 2280 180 0 0 {name=l11 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1680 0 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1960 -160 0 0 {name=l13 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 2180 120 0 0 {name=l14 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 2200 -160 0 0 {name=l15 sig_type=std_logic lab=B0}
C {lab_pin.sym} 2180 240 0 0 {name=l16 sig_type=std_logic lab=B0}
C {lab_pin.sym} -40 500 0 0 {name=l17 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -40 1140 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 800 0 1 {name=l19 sig_type=std_logic lab=b0n}
C {lab_wire.sym} 940 720 0 0 {name=l20 sig_type=std_logic lab=n2}
C {lab_wire.sym} 1060 860 0 0 {name=l21 sig_type=std_logic lab=s2a}
C {lab_wire.sym} 1060 980 0 0 {name=l22 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 460 800 0 0 {name=l23 sig_type=std_logic lab=EN}
C {lab_pin.sym} 740 640 0 0 {name=l24 sig_type=std_logic lab=B1}
C {lab_pin.sym} 960 920 0 0 {name=l25 sig_type=std_logic lab=B1}
C {lab_pin.sym} 980 640 0 0 {name=l26 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 960 1040 0 0 {name=l27 sig_type=std_logic lab=b0n}
C {lab_wire.sym} 2160 720 0 0 {name=l28 sig_type=std_logic lab=n3}
C {lab_wire.sym} 2280 860 0 0 {name=l29 sig_type=std_logic lab=s3a}
C {lab_wire.sym} 2280 980 0 0 {name=l30 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 1680 800 0 0 {name=l31 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1960 640 0 0 {name=l32 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2180 920 0 0 {name=l33 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2200 640 0 0 {name=l34 sig_type=std_logic lab=B0}
C {lab_pin.sym} 2180 1040 0 0 {name=l35 sig_type=std_logic lab=B0}
N 140 -120 140 0 {}
N 140 0 140 120 {}
N 180 -90 180 0 {}
N 180 0 180 90 {}
N 180 -150 180 -300 {}
N 180 -120 200 -120 {}
N 200 -120 200 -300 {}
N 180 150 180 340 {}
N 180 120 200 120 {}
N 200 120 200 340 {}
N -40 0 140 0 {}
N 180 0 300 0 {}
N 580 -190 580 -300 {}
N 580 -160 600 -160 {}
N 600 -160 600 -300 {}
N 820 -190 820 -300 {}
N 820 -160 840 -160 {}
N 840 -160 840 -300 {}
N 1060 -190 1060 -300 {}
N 1060 -160 1080 -160 {}
N 1080 -160 1080 -300 {}
N 580 -130 580 -80 {}
N 580 -80 820 -80 {}
N 820 -80 1060 -80 {}
N 820 -130 820 -80 {}
N 1060 -130 1060 -80 {}
N 1060 -80 1060 -55 {}
N 1060 -55 1060 -30 {}
N 1060 30 1060 90 {}
N 1060 150 1060 210 {}
N 1060 270 1060 340 {}
N 1060 0 1080 0 {}
N 1080 0 1080 120 {}
N 1080 120 1080 240 {}
N 1080 240 1080 340 {}
N 1060 120 1080 120 {}
N 1060 240 1080 240 {}
N 540 -160 520 -160 {}
N 520 -160 520 0 {}
N 460 0 520 0 {}
N 520 0 1020 0 {}
N 780 -160 740 -160 {}
N 1020 120 960 120 {}
N 1020 -160 980 -160 {}
N 1020 240 960 240 {}
N 1060 -55 1320 -55 {}
N 1320 -120 1320 -55 {}
N 1320 -55 1320 120 {}
N 1360 -90 1360 0 {}
N 1360 0 1360 90 {}
N 1360 -150 1360 -300 {}
N 1360 -120 1380 -120 {}
N 1380 -120 1380 -300 {}
N 1360 150 1360 340 {}
N 1360 120 1380 120 {}
N 1380 120 1380 340 {}
N 1360 0 1480 0 {}
N 1800 -190 1800 -300 {}
N 1800 -160 1820 -160 {}
N 1820 -160 1820 -300 {}
N 2040 -190 2040 -300 {}
N 2040 -160 2060 -160 {}
N 2060 -160 2060 -300 {}
N 2280 -190 2280 -300 {}
N 2280 -160 2300 -160 {}
N 2300 -160 2300 -300 {}
N 1800 -130 1800 -80 {}
N 1800 -80 2040 -80 {}
N 2040 -80 2280 -80 {}
N 2040 -130 2040 -80 {}
N 2280 -130 2280 -80 {}
N 2280 -80 2280 -55 {}
N 2280 -55 2280 -30 {}
N 2280 30 2280 90 {}
N 2280 150 2280 210 {}
N 2280 270 2280 340 {}
N 2280 0 2300 0 {}
N 2300 0 2300 120 {}
N 2300 120 2300 240 {}
N 2300 240 2300 340 {}
N 2280 120 2300 120 {}
N 2280 240 2300 240 {}
N 1760 -160 1740 -160 {}
N 1740 -160 1740 0 {}
N 1680 0 1740 0 {}
N 1740 0 2240 0 {}
N 2000 -160 1960 -160 {}
N 2240 120 2180 120 {}
N 2240 -160 2200 -160 {}
N 2240 240 2180 240 {}
N 2280 -55 2540 -55 {}
N 2540 -120 2540 -55 {}
N 2540 -55 2540 120 {}
N 2580 -90 2580 0 {}
N 2580 0 2580 90 {}
N 2580 -150 2580 -300 {}
N 2580 -120 2600 -120 {}
N 2600 -120 2600 -300 {}
N 2580 150 2580 340 {}
N 2580 120 2600 120 {}
N 2600 120 2600 340 {}
N 2580 0 2700 0 {}
N -40 -300 180 -300 {}
N 180 -300 200 -300 {}
N 200 -300 580 -300 {}
N 580 -300 600 -300 {}
N 600 -300 820 -300 {}
N 820 -300 840 -300 {}
N 840 -300 1060 -300 {}
N 1060 -300 1080 -300 {}
N 1080 -300 1360 -300 {}
N 1360 -300 1380 -300 {}
N 1380 -300 1800 -300 {}
N 1800 -300 1820 -300 {}
N 1820 -300 2040 -300 {}
N 2040 -300 2060 -300 {}
N 2060 -300 2280 -300 {}
N 2280 -300 2300 -300 {}
N 2300 -300 2580 -300 {}
N 2580 -300 2600 -300 {}
N -40 340 180 340 {}
N 180 340 200 340 {}
N 200 340 1060 340 {}
N 1060 340 1080 340 {}
N 1080 340 1360 340 {}
N 1360 340 1380 340 {}
N 1380 340 2280 340 {}
N 2280 340 2300 340 {}
N 2300 340 2580 340 {}
N 2580 340 2600 340 {}
N 140 680 140 800 {}
N 140 800 140 920 {}
N 180 710 180 800 {}
N 180 800 180 890 {}
N 180 650 180 500 {}
N 180 680 200 680 {}
N 200 680 200 500 {}
N 180 950 180 1140 {}
N 180 920 200 920 {}
N 200 920 200 1140 {}
N -40 800 140 800 {}
N 180 800 300 800 {}
N 580 610 580 500 {}
N 580 640 600 640 {}
N 600 640 600 500 {}
N 820 610 820 500 {}
N 820 640 840 640 {}
N 840 640 840 500 {}
N 1060 610 1060 500 {}
N 1060 640 1080 640 {}
N 1080 640 1080 500 {}
N 580 670 580 720 {}
N 580 720 820 720 {}
N 820 720 1060 720 {}
N 820 670 820 720 {}
N 1060 670 1060 720 {}
N 1060 720 1060 745 {}
N 1060 745 1060 770 {}
N 1060 830 1060 890 {}
N 1060 950 1060 1010 {}
N 1060 1070 1060 1140 {}
N 1060 800 1080 800 {}
N 1080 800 1080 920 {}
N 1080 920 1080 1040 {}
N 1080 1040 1080 1140 {}
N 1060 920 1080 920 {}
N 1060 1040 1080 1040 {}
N 540 640 520 640 {}
N 520 640 520 800 {}
N 460 800 520 800 {}
N 520 800 1020 800 {}
N 780 640 740 640 {}
N 1020 920 960 920 {}
N 1020 640 980 640 {}
N 1020 1040 960 1040 {}
N 1060 745 1320 745 {}
N 1320 680 1320 745 {}
N 1320 745 1320 920 {}
N 1360 710 1360 800 {}
N 1360 800 1360 890 {}
N 1360 650 1360 500 {}
N 1360 680 1380 680 {}
N 1380 680 1380 500 {}
N 1360 950 1360 1140 {}
N 1360 920 1380 920 {}
N 1380 920 1380 1140 {}
N 1360 800 1480 800 {}
N 1800 610 1800 500 {}
N 1800 640 1820 640 {}
N 1820 640 1820 500 {}
N 2040 610 2040 500 {}
N 2040 640 2060 640 {}
N 2060 640 2060 500 {}
N 2280 610 2280 500 {}
N 2280 640 2300 640 {}
N 2300 640 2300 500 {}
N 1800 670 1800 720 {}
N 1800 720 2040 720 {}
N 2040 720 2280 720 {}
N 2040 670 2040 720 {}
N 2280 670 2280 720 {}
N 2280 720 2280 745 {}
N 2280 745 2280 770 {}
N 2280 830 2280 890 {}
N 2280 950 2280 1010 {}
N 2280 1070 2280 1140 {}
N 2280 800 2300 800 {}
N 2300 800 2300 920 {}
N 2300 920 2300 1040 {}
N 2300 1040 2300 1140 {}
N 2280 920 2300 920 {}
N 2280 1040 2300 1040 {}
N 1760 640 1740 640 {}
N 1740 640 1740 800 {}
N 1680 800 1740 800 {}
N 1740 800 2240 800 {}
N 2000 640 1960 640 {}
N 2240 920 2180 920 {}
N 2240 640 2200 640 {}
N 2240 1040 2180 1040 {}
N 2280 745 2540 745 {}
N 2540 680 2540 745 {}
N 2540 745 2540 920 {}
N 2580 710 2580 800 {}
N 2580 800 2580 890 {}
N 2580 650 2580 500 {}
N 2580 680 2600 680 {}
N 2600 680 2600 500 {}
N 2580 950 2580 1140 {}
N 2580 920 2600 920 {}
N 2600 920 2600 1140 {}
N 2580 800 2700 800 {}
N -40 500 180 500 {}
N 180 500 200 500 {}
N 200 500 580 500 {}
N 580 500 600 500 {}
N 600 500 820 500 {}
N 820 500 840 500 {}
N 840 500 1060 500 {}
N 1060 500 1080 500 {}
N 1080 500 1360 500 {}
N 1360 500 1380 500 {}
N 1380 500 1800 500 {}
N 1800 500 1820 500 {}
N 1820 500 2040 500 {}
N 2040 500 2060 500 {}
N 2060 500 2280 500 {}
N 2280 500 2300 500 {}
N 2300 500 2580 500 {}
N 2580 500 2600 500 {}
N -40 1140 180 1140 {}
N 180 1140 200 1140 {}
N 200 1140 1060 1140 {}
N 1060 1140 1080 1140 {}
N 1080 1140 1360 1140 {}
N 1360 1140 1380 1140 {}
N 1380 1140 2280 1140 {}
N 2280 1140 2300 1140 {}
N 2300 1140 2580 1140 {}
N 2580 1140 2600 1140 {}
