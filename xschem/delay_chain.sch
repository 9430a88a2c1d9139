v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_chain.sch  sense-enable delay from WLEN} -200 -300 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP1 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=lps1 lab=VDDP}
C {lab_pin.sym} 180 -60 0 0 {name=lpg1 lab=IN}
C {lab_pin.sym} 220 -30 0 0 {name=lpd1 lab=n1}
C {lab_pin.sym} 220 -60 0 0 {name=lpb1 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN1 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=lnd1 lab=n1}
C {lab_pin.sym} 180 60 0 0 {name=lng1 lab=IN}
C {lab_pin.sym} 220 90 0 0 {name=lns1 lab=VSS}
C {lab_pin.sym} 220 60 0 0 {name=lnb1 lab=VSS}
T {long L sets the stage delay} 160 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP2 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -90 0 0 {name=lps2 lab=VDDP}
C {lab_pin.sym} 380 -60 0 0 {name=lpg2 lab=n1}
C {lab_pin.sym} 420 -30 0 0 {name=lpd2 lab=n2}
C {lab_pin.sym} 420 -60 0 0 {name=lpb2 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN2 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=lnd2 lab=n2}
C {lab_pin.sym} 380 60 0 0 {name=lng2 lab=n1}
C {lab_pin.sym} 420 90 0 0 {name=lns2 lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=lnb2 lab=VSS}
T {long L sets the stage delay} 360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP3 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=lps3 lab=VDDP}
C {lab_pin.sym} 580 -60 0 0 {name=lpg3 lab=n2}
C {lab_pin.sym} 620 -30 0 0 {name=lpd3 lab=n3}
C {lab_pin.sym} 620 -60 0 0 {name=lpb3 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN3 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=lnd3 lab=n3}
C {lab_pin.sym} 580 60 0 0 {name=lng3 lab=n2}
C {lab_pin.sym} 620 90 0 0 {name=lns3 lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=lnb3 lab=VSS}
T {long L sets the stage delay} 560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MP4 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=lps4 lab=VDDP}
C {lab_pin.sym} 780 -60 0 0 {name=lpg4 lab=n3}
C {lab_pin.sym} 820 -30 0 0 {name=lpd4 lab=n4}
C {lab_pin.sym} 820 -60 0 0 {name=lpb4 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MN4 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=lnd4 lab=n4}
C {lab_pin.sym} 780 60 0 0 {name=lng4 lab=n3}
C {lab_pin.sym} 820 90 0 0 {name=lns4 lab=VSS}
C {lab_pin.sym} 820 60 0 0 {name=lnb4 lab=VSS}
T {long L sets the stage delay} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MP5 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=lps5 lab=VDDP}
C {lab_pin.sym} 980 -60 0 0 {name=lpg5 lab=n4}
C {lab_pin.sym} 1020 -30 0 0 {name=lpd5 lab=n5}
C {lab_pin.sym} 1020 -60 0 0 {name=lpb5 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MN5 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=lnd5 lab=n5}
C {lab_pin.sym} 980 60 0 0 {name=lng5 lab=n4}
C {lab_pin.sym} 1020 90 0 0 {name=lns5 lab=VSS}
C {lab_pin.sym} 1020 60 0 0 {name=lnb5 lab=VSS}
T {long L sets the stage delay} 960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MP6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 0 {name=lps6 lab=VDDP}
C {lab_pin.sym} 1180 -60 0 0 {name=lpg6 lab=n5}
C {lab_pin.sym} 1220 -30 0 0 {name=lpd6 lab=OUT}
C {lab_pin.sym} 1220 -60 0 0 {name=lpb6 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=lnd6 lab=OUT}
C {lab_pin.sym} 1180 60 0 0 {name=lng6 lab=n5}
C {lab_pin.sym} 1220 90 0 0 {name=lns6 lab=VSS}
C {lab_pin.sym} 1220 60 0 0 {name=lnb6 lab=VSS}
T {sharp edge into the SAE gate} 1160 110 0 0 0.2 0.2 {}
