v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
sense_amp.sch  latch sense amplifier and output latch
--------------------------------------------------------} -300 -1440 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=SBL}
C {iopin.sym} -300 -340 0 1 {name=p2 lab=SBLB}
C {ipin.sym} -300 -900 0 0 {name=p3 lab=SAE}
C {ipin.sym} 1960 170 0 0 {name=p8 lab=CLR}
C {opin.sym} 3140 0 0 0 {name=p4 lab=Q}
C {opin.sym} 2740 0 0 0 {name=p5 lab=QB}
C {iopin.sym} -300 -200 0 1 {name=p6 lab=VDDP}
C {iopin.sym} -300 320 0 1 {name=p7 lab=VSS}
T {SAE delay} -160 -1220 0 0 0.3 0.3 {}
T {long L, the two stages} -50 -964 0 0 0.18 0.18 {}
T {set the gap between} -50 -946 0 0 0.18 0.18 {}
T {isolation and firing} -50 -928 0 0 0.18 0.18 {}
T {as MPD1} -50 -760 0 0 0.18 0.18 {}
T {as MPD1} 210 -964 0 0 0.18 0.18 {}
T {as MPD1} 210 -760 0 0 0.18 0.18 {}
T {Firing enable} 380 -1220 0 0 0.3 0.3 {}
T {as MPA1} 490 -1004 0 0 0.18 0.18 {}
T {NAND2 of SAE and its delay, so firing} 710 -1004 0 0 0.18 0.18 {}
T {starts late and stops early} 710 -986 0 0 0.18 0.18 {}
T {stack of two,} 710 -840 0 0 0.18 0.18 {}
T {twice the width} 710 -822 0 0 0.18 0.18 {}
T {as MNA1} 710 -720 0 0 0.18 0.18 {}
T {drives the tail and both} 1070 -964 0 0 0.18 0.18 {}
T {load stacks, about 6 fF} 1070 -946 0 0 0.18 0.18 {}
T {as MPS} 1070 -760 0 0 0.18 0.18 {}
T {Isolation enable} 1260 -1220 0 0 0.3 0.3 {}
T {NOR2 of SAE and its delay, so isolation} 1410 -1014 0 0 0.18 0.18 {}
T {starts early and ends late} 1410 -996 0 0 0.18 0.18 {}
T {stack of two,} 1410 -894 0 0 0.18 0.18 {}
T {twice the width} 1410 -876 0 0 0.18 0.18 {}
T {as MPO1} 1410 -710 0 0 0.18 0.18 {}
T {as MPO1} 1650 -710 0 0 0.18 0.18 {}
T {drives the two isolation gates} 1890 -964 0 0 0.18 0.18 {}
T {as MPI} 1890 -760 0 0 0.18 0.18 {}
T {Latch} 300 -440 0 0 0.3 0.3 {}
T {cross-coupled load,} 350 -64 0 1 0.18 0.18 {}
T {L of 0.3 for matching} 350 -46 0 1 0.18 0.18 {}
T {input pair, area sets the offset} 350 150 0 1 0.18 0.18 {}
T {(about 10 mV sigma estimated)} 350 168 0 1 0.18 0.18 {}
T {matches MPL} 650 -64 0 0 0.18 0.18 {}
T {matches MNL} 650 150 0 0 0.18 0.18 {}
T {tail, resolves 120 mV} 530 280 0 0 0.18 0.18 {}
T {in well under 1 ns} 530 298 0 0 0.18 0.18 {}
T {cuts the latch from the} 160 90 0 0 0.18 0.18 {}
T {bitline while it fires} 160 108 0 0 0.18 0.18 {}
T {matches MPISO} 740 90 0 0 0.18 0.18 {}
T {Latch buffers} -260 -440 0 0 0.3 0.3 {}
T {skewed low, ignores the} -130 -64 0 1 0.18 0.18 {}
T {dip of the winning node} -130 -46 0 1 0.18 0.18 {}
T {as MPB} -130 140 0 1 0.18 0.18 {}
T {matches MPB,} 1130 -64 0 0 0.18 0.18 {}
T {equal latch loads} 1130 -46 0 0 0.18 0.18 {}
T {matches MNB} 1130 140 0 0 0.18 0.18 {}
T {Output latch} 1320 -440 0 0 0.3 0.3 {}
T {load stack, several} 1430 110 0 0 0.18 0.18 {}
T {times the keeper current} 1430 128 0 0 0.18 0.18 {}
T {as MNSET} 1430 230 0 0 0.18 0.18 {}
T {matches MPK} 1590 -64 0 1 0.18 0.18 {}
T {matches MNK} 1590 170 0 1 0.18 0.18 {}
T {weak keeper, lifts the} 1890 -64 0 0 0.18 0.18 {}
T {losing side within 1 ns} 1890 -46 0 0 0.18 0.18 {}
T {keeper} 1890 140 0 0 0.18 0.18 {}
T {clears Q while pch_hold is high,} 2090 210 0 0 0.18 0.18 {}
T {so DOUT wakes at 0, overpowers} 2090 228 0 0 0.18 0.18 {}
T {the 0.42/0.3 keeper} 2090 246 0 0 0.18 0.18 {}
T {matches MNSET} 2390 110 0 1 0.18 0.18 {}
T {matches MNSET} 2390 230 0 1 0.18 0.18 {}
T {Output drivers} 2540 -440 0 0 0.3 0.3 {}
T {matches MPQ} 2650 -64 0 0 0.18 0.18 {}
T {matches MNQ} 2650 140 0 0 0.18 0.18 {}
T {drives the isolation gate} 3050 -64 0 0 0.18 0.18 {}
T {and wire, about 10 fF} 3050 -46 0 0 0.18 0.18 {}
T {as MPQ} 3050 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -1000 0 0 {name=MPD1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 -800 0 0 {name=MND1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -1000 0 0 {name=MPD2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 -800 0 0 {name=MND2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 -1040 0 0 {name=MPA1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -1040 0 0 {name=MPA2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 -880 0 0 {name=MNA1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 -760 0 0 {name=MNA2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1000 0 0 {name=MPS W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -800 0 0 {name=MNS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -1050 0 0 {name=MPO1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -930 0 0 {name=MPO2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -750 0 0 {name=MNO1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -750 0 0 {name=MNO2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -1000 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -800 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -20 0 1 {name=MPISO W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -20 0 0 {name=MPISOB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 1 {name=MPL W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPLB W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 1 {name=MNL W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNLB W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=MNT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -80 -100 0 1 {name=MPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 100 0 1 {name=MNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -100 0 0 {name=MPBB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 100 0 0 {name=MNBB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 70 0 0 {name=MNSET W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 190 0 0 {name=MNSETE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 70 0 1 {name=MNRST W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 190 0 1 {name=MNRSTE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -100 0 0 {name=MPK W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 100 0 0 {name=MNK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -100 0 1 {name=MPKB W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 100 0 1 {name=MNKB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -100 0 0 {name=MPQ W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MNQ W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=MPQB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MNQB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 170 0 0 {name=MNCLR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -1120 0 0 {name=l1 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -300 -640 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 20 -900 0 0 {name=l3 sig_type=std_logic lab=dly1}
C {lab_wire.sym} 260 -900 0 0 {name=l4 sig_type=std_logic lab=dly2}
C {lab_wire.sym} 680 -820 0 0 {name=l5 sig_type=std_logic lab=nand}
C {lab_pin.sym} 600 -1040 0 0 {name=l6 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 600 -880 0 0 {name=l7 sig_type=std_logic lab=SAE}
C {lab_wire.sym} 900 -930 0 0 {name=l8 sig_type=std_logic lab=senb}
C {lab_pin.sym} 1140 -900 0 1 {name=l9 sig_type=std_logic lab=sen}
C {lab_wire.sym} 1380 -995 0 0 {name=l10 sig_type=std_logic lab=nor}
C {lab_pin.sym} 1260 -840 0 0 {name=l11 sig_type=std_logic lab=dly2}
C {lab_pin.sym} 1300 -1050 0 0 {name=l12 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1540 -750 0 0 {name=l13 sig_type=std_logic lab=SAE}
C {lab_wire.sym} 1710 -840 0 0 {name=l14 sig_type=std_logic lab=isob}
C {lab_pin.sym} 1960 -900 0 1 {name=l15 sig_type=std_logic lab=iso}
C {lab_pin.sym} 300 -200 0 0 {name=l16 sig_type=std_logic lab=VDDP}
C {lab_wire.sym} 440 180 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 240 0 0 {name=l18 sig_type=std_logic lab=sen}
C {lab_wire.sym} 500 -260 0 0 {name=l19 sig_type=std_logic lab=iso}
C {lab_wire.sym} 260 40 0 0 {name=l20 sig_type=std_logic lab=sa}
C {lab_wire.sym} 740 40 0 0 {name=l21 sig_type=std_logic lab=sab}
C {lab_pin.sym} -200 0 0 0 {name=l22 sig_type=std_logic lab=san}
C {lab_wire.sym} 1400 130 0 0 {name=l23 sig_type=std_logic lab=xset}
C {lab_wire.sym} 1160 0 0 0 {name=l24 sig_type=std_logic lab=sabn}
C {lab_pin.sym} 1300 190 0 0 {name=l25 sig_type=std_logic lab=sen}
C {lab_wire.sym} 1500 40 0 0 {name=l26 sig_type=std_logic lab=mb}
C {lab_wire.sym} 1960 40 0 0 {name=l27 sig_type=std_logic lab=m}
C {lab_wire.sym} 2420 130 0 1 {name=l28 sig_type=std_logic lab=xrst}
C {lab_pin.sym} 2520 70 0 1 {name=l29 sig_type=std_logic lab=san}
C {lab_pin.sym} 2520 190 0 1 {name=l30 sig_type=std_logic lab=sen}
C {lab_pin.sym} 2920 0 0 0 {name=l31 sig_type=std_logic lab=mb}
C {lab_pin.sym} 960 -240 0 1 {name=l32 sig_type=std_logic lab=VDDP}
N -120 -1000 -120 -900 {}
N -120 -900 -120 -800 {}
N -80 -970 -80 -900 {}
N -80 -900 -80 -830 {}
N -80 -1030 -80 -1120 {}
N -80 -1000 -60 -1000 {}
N -60 -1000 -60 -1120 {}
N -80 -770 -80 -640 {}
N -80 -800 -60 -800 {}
N -60 -800 -60 -640 {}
N -300 -900 -120 -900 {}
N -80 -900 140 -900 {}
N 140 -1000 140 -900 {}
N 140 -900 140 -800 {}
N 180 -970 180 -900 {}
N 180 -900 180 -830 {}
N 180 -1030 180 -1120 {}
N 180 -1000 200 -1000 {}
N 200 -1000 200 -1120 {}
N 180 -770 180 -640 {}
N 180 -800 200 -800 {}
N 200 -800 200 -640 {}
N 180 -900 320 -900 {}
N 420 -1040 320 -1040 {}
N 320 -1040 320 -900 {}
N 320 -900 320 -760 {}
N 320 -760 640 -760 {}
N 460 -1010 460 -960 {}
N 460 -960 680 -960 {}
N 680 -1010 680 -960 {}
N 680 -960 680 -930 {}
N 680 -930 680 -910 {}
N 680 -850 680 -790 {}
N 640 -1040 600 -1040 {}
N 640 -880 600 -880 {}
N 460 -1070 460 -1120 {}
N 460 -1040 480 -1040 {}
N 480 -1040 480 -1120 {}
N 680 -1070 680 -1120 {}
N 680 -1040 700 -1040 {}
N 700 -1040 700 -1120 {}
N 680 -730 680 -640 {}
N 680 -880 700 -880 {}
N 700 -880 700 -760 {}
N 700 -760 700 -640 {}
N 680 -760 700 -760 {}
N 1000 -1000 1000 -930 {}
N 1000 -930 1000 -900 {}
N 1000 -900 1000 -800 {}
N 1040 -970 1040 -900 {}
N 1040 -900 1040 -830 {}
N 1040 -1030 1040 -1120 {}
N 1040 -1000 1060 -1000 {}
N 1060 -1000 1060 -1120 {}
N 1040 -770 1040 -640 {}
N 1040 -800 1060 -800 {}
N 1060 -800 1060 -640 {}
N 680 -930 1000 -930 {}
N 1040 -900 1140 -900 {}
N 1380 -1080 1380 -1120 {}
N 1380 -1050 1400 -1050 {}
N 1400 -930 1400 -1050 {}
N 1400 -1050 1400 -1120 {}
N 1380 -930 1400 -930 {}
N 1380 -1020 1380 -960 {}
N 1380 -900 1380 -840 {}
N 1380 -840 1380 -780 {}
N 1380 -840 1620 -840 {}
N 1620 -780 1620 -840 {}
N 1380 -720 1380 -640 {}
N 1380 -750 1400 -750 {}
N 1400 -750 1400 -640 {}
N 1620 -720 1620 -640 {}
N 1620 -750 1640 -750 {}
N 1640 -750 1640 -640 {}
N 1340 -930 1300 -930 {}
N 1300 -930 1300 -840 {}
N 1300 -840 1300 -750 {}
N 1300 -750 1340 -750 {}
N 1300 -840 1260 -840 {}
N 1340 -1050 1300 -1050 {}
N 1580 -750 1540 -750 {}
N 1820 -1000 1820 -900 {}
N 1820 -900 1820 -840 {}
N 1820 -840 1820 -800 {}
N 1860 -970 1860 -900 {}
N 1860 -900 1860 -830 {}
N 1860 -1030 1860 -1120 {}
N 1860 -1000 1880 -1000 {}
N 1880 -1000 1880 -1120 {}
N 1860 -770 1860 -640 {}
N 1860 -800 1880 -800 {}
N 1880 -800 1880 -640 {}
N 1620 -840 1820 -840 {}
N 1860 -900 1960 -900 {}
N -300 -1120 -80 -1120 {}
N -80 -1120 -60 -1120 {}
N -60 -1120 180 -1120 {}
N 180 -1120 200 -1120 {}
N 200 -1120 460 -1120 {}
N 460 -1120 480 -1120 {}
N 480 -1120 680 -1120 {}
N 680 -1120 700 -1120 {}
N 700 -1120 1040 -1120 {}
N 1040 -1120 1060 -1120 {}
N 1060 -1120 1380 -1120 {}
N 1380 -1120 1400 -1120 {}
N 1400 -1120 1860 -1120 {}
N 1860 -1120 1880 -1120 {}
N -300 -640 -80 -640 {}
N -80 -640 -60 -640 {}
N -60 -640 180 -640 {}
N 180 -640 200 -640 {}
N 200 -640 680 -640 {}
N 680 -640 700 -640 {}
N 700 -640 1040 -640 {}
N 1040 -640 1060 -640 {}
N 1060 -640 1380 -640 {}
N 1380 -640 1400 -640 {}
N 1400 -640 1620 -640 {}
N 1620 -640 1640 -640 {}
N 1640 -640 1860 -640 {}
N 1860 -640 1880 -640 {}
N 380 -130 380 -200 {}
N 380 -100 360 -100 {}
N 360 -100 360 -200 {}
N 620 -130 620 -200 {}
N 620 -100 640 -100 {}
N 640 -100 640 -200 {}
N 300 -200 360 -200 {}
N 360 -200 380 -200 {}
N 380 -200 620 -200 {}
N 620 -200 640 -200 {}
N 380 100 360 100 {}
N 360 100 360 320 {}
N 620 100 640 100 {}
N 640 100 640 320 {}
N 380 -70 380 0 {}
N 380 0 380 40 {}
N 380 40 380 70 {}
N 620 -70 620 -30 {}
N 620 -30 620 40 {}
N 620 40 620 70 {}
N 420 -100 420 -30 {}
N 420 -30 420 100 {}
N 580 -100 580 0 {}
N 580 0 580 100 {}
N 380 0 580 0 {}
N 620 -30 420 -30 {}
N 380 130 380 180 {}
N 380 180 500 180 {}
N 500 180 620 180 {}
N 620 180 620 130 {}
N 500 210 500 180 {}
N 500 270 500 320 {}
N 500 240 520 240 {}
N 520 240 520 320 {}
N 460 240 420 240 {}
N 140 10 140 40 {}
N 140 40 380 40 {}
N 860 10 860 40 {}
N 860 40 620 40 {}
N 140 -50 140 -300 {}
N 140 -300 -300 -300 {}
N 860 -50 860 -340 {}
N 860 -340 -300 -340 {}
N 180 -20 180 -260 {}
N 820 -20 820 -260 {}
N 180 -260 820 -260 {}
N 140 -20 120 -20 {}
N 120 -20 120 -200 {}
N 860 -20 880 -20 {}
N 880 -20 880 -200 {}
N -60 -100 -60 0 {}
N -60 0 -60 80 {}
N -60 80 -60 100 {}
N -100 -70 -100 0 {}
N -100 0 -100 70 {}
N -100 -130 -100 -200 {}
N -100 -100 -120 -100 {}
N -120 -100 -120 -200 {}
N -100 130 -100 320 {}
N -100 100 -120 100 {}
N -120 100 -120 320 {}
N -300 -200 -120 -200 {}
N -120 -200 -100 -200 {}
N -100 -200 120 -200 {}
N 140 40 140 80 {}
N 140 80 -60 80 {}
N -100 0 -200 0 {}
N 1060 -100 1060 0 {}
N 1060 0 1060 80 {}
N 1060 80 1060 100 {}
N 1100 -70 1100 0 {}
N 1100 0 1100 70 {}
N 1100 -130 1100 -200 {}
N 1100 -100 1120 -100 {}
N 1120 -100 1120 -200 {}
N 1100 130 1100 320 {}
N 1100 100 1120 100 {}
N 1120 100 1120 320 {}
N 860 40 860 80 {}
N 860 80 1060 80 {}
N 1400 100 1400 160 {}
N 1400 220 1400 320 {}
N 1400 70 1420 70 {}
N 1420 70 1420 190 {}
N 1420 190 1420 320 {}
N 1400 190 1420 190 {}
N 1100 0 1300 0 {}
N 1300 0 1300 70 {}
N 1300 70 1360 70 {}
N 1360 190 1300 190 {}
N 1620 -130 1620 -200 {}
N 1620 -100 1600 -100 {}
N 1600 -100 1600 -200 {}
N 1860 -130 1860 -200 {}
N 1860 -100 1880 -100 {}
N 1880 -100 1880 -200 {}
N 1620 130 1620 320 {}
N 1620 100 1600 100 {}
N 1600 100 1600 320 {}
N 1860 130 1860 320 {}
N 1860 100 1880 100 {}
N 1880 100 1880 320 {}
N 1620 -70 1620 0 {}
N 1620 0 1620 40 {}
N 1620 40 1620 70 {}
N 1860 -70 1860 -30 {}
N 1860 -30 1860 40 {}
N 1860 40 1860 70 {}
N 1660 -100 1660 -30 {}
N 1660 -30 1660 100 {}
N 1820 -100 1820 0 {}
N 1820 0 1820 100 {}
N 1620 0 1820 0 {}
N 1860 -30 1660 -30 {}
N 1400 40 1620 40 {}
N 2060 140 2060 40 {}
N 2060 200 2060 320 {}
N 2060 170 2080 170 {}
N 2080 170 2080 320 {}
N 1960 170 2020 170 {}
N 2420 100 2420 160 {}
N 2420 220 2420 320 {}
N 2420 70 2400 70 {}
N 2400 70 2400 190 {}
N 2400 190 2400 320 {}
N 2420 190 2400 190 {}
N 2460 70 2520 70 {}
N 2460 190 2520 190 {}
N 1860 40 2060 40 {}
N 2060 40 2420 40 {}
N 2580 -100 2580 0 {}
N 2580 0 2580 40 {}
N 2580 40 2580 100 {}
N 2620 -70 2620 0 {}
N 2620 0 2620 70 {}
N 2620 -130 2620 -200 {}
N 2620 -100 2640 -100 {}
N 2640 -100 2640 -200 {}
N 2620 130 2620 320 {}
N 2620 100 2640 100 {}
N 2640 100 2640 320 {}
N 2420 40 2580 40 {}
N 2620 0 2740 0 {}
N 2980 -100 2980 0 {}
N 2980 0 2980 100 {}
N 3020 -70 3020 0 {}
N 3020 0 3020 70 {}
N 3020 -130 3020 -200 {}
N 3020 -100 3040 -100 {}
N 3040 -100 3040 -200 {}
N 3020 130 3020 320 {}
N 3020 100 3040 100 {}
N 3040 100 3040 320 {}
N 2980 0 2920 0 {}
N 3020 0 3140 0 {}
N 880 -200 960 -200 {}
N 960 -200 1100 -200 {}
N 1100 -200 1120 -200 {}
N 1120 -200 1600 -200 {}
N 1600 -200 1620 -200 {}
N 1620 -200 1860 -200 {}
N 1860 -200 1880 -200 {}
N 1880 -200 2620 -200 {}
N 2620 -200 2640 -200 {}
N 2640 -200 3020 -200 {}
N 3020 -200 3040 -200 {}
N 960 -200 960 -240 {}
N -300 320 -120 320 {}
N -120 320 -100 320 {}
N -100 320 360 320 {}
N 360 320 500 320 {}
N 500 320 520 320 {}
N 520 320 640 320 {}
N 640 320 1100 320 {}
N 1100 320 1120 320 {}
N 1120 320 1400 320 {}
N 1400 320 1420 320 {}
N 1420 320 1600 320 {}
N 1600 320 1620 320 {}
N 1620 320 1860 320 {}
N 1860 320 1880 320 {}
N 1880 320 2060 320 {}
N 2060 320 2080 320 {}
N 2080 320 2400 320 {}
N 2400 320 2420 320 {}
N 2420 320 2620 320 {}
N 2620 320 2640 320 {}
N 2640 320 3020 320 {}
N 3020 320 3040 320 {}
