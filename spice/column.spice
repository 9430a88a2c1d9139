* ----------------------------------------------------------------------------
* column.spice  precharge, column mux, write and sense per bit
* ----------------------------------------------------------------------------

.subckt column BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ PCHB RSELB0 RSELB1 SAE PCH_HOLD
+ D7 D6 D5 D4 D3 D2 D1 D0 WEN7 WEN6 WEN5 WEN4 WEN3 WEN2 WEN1 WEN0 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ QB7 QB6 QB5 QB4 QB3 QB2 QB1 QB0 VDDP VSS

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------

xpch0   BL0   BLB0   PCHB VDDP precharge
xpch1   BL1   BLB1   PCHB VDDP precharge
xpch2   BL2   BLB2   PCHB VDDP precharge
xpch3   BL3   BLB3   PCHB VDDP precharge
xpch4   BL4   BLB4   PCHB VDDP precharge
xpch5   BL5   BLB5   PCHB VDDP precharge
xpch6   BL6   BLB6   PCHB VDDP precharge
xpch7   BL7   BLB7   PCHB VDDP precharge
xpch8   BL8   BLB8   PCHB VDDP precharge
xpch9   BL9   BLB9   PCHB VDDP precharge
xpch10  BL10  BLB10  PCHB VDDP precharge
xpch11  BL11  BLB11  PCHB VDDP precharge
xpch12  BL12  BLB12  PCHB VDDP precharge
xpch13  BL13  BLB13  PCHB VDDP precharge
xpch14  BL14  BLB14  PCHB VDDP precharge
xpch15  BL15  BLB15  PCHB VDDP precharge

* ----------------------------------------------------------------------------
* Bit slices
* ----------------------------------------------------------------------------

* Bit b owns columns 2b (A0 low) and 2b+1 (A0 high). WENb carries bit b's
* mask, and a masked bit keeps its write path shut, so its selected cell sees
* a read. A driver holding a bitline high through an open mux would instead
* feed the cell's read current for the whole wordline pulse.

xws0a  RSELB0 WEN0 VSS VSS VDDP VDDP wsel0a sky130_fd_sc_hd__and2b_1
xws0b  RSELB1 WEN0 VSS VSS VDDP VDDP wsel0b sky130_fd_sc_hd__and2b_1
xmux0  BL0 BLB0 BL1 BLB1 RSELB0 RSELB1 wsel0a wsel0b sbl0 sblb0 wbl0 wblb0 VDDP VSS colmux
xwd0   D0 WEN0 wbl0 wblb0 VDDP VSS write_driver
xsa0   sbl0 sblb0 SAE PCH_HOLD Q0 QB0 VDDP VSS sense_amp

xws1a  RSELB0 WEN1 VSS VSS VDDP VDDP wsel1a sky130_fd_sc_hd__and2b_1
xws1b  RSELB1 WEN1 VSS VSS VDDP VDDP wsel1b sky130_fd_sc_hd__and2b_1
xmux1  BL2 BLB2 BL3 BLB3 RSELB0 RSELB1 wsel1a wsel1b sbl1 sblb1 wbl1 wblb1 VDDP VSS colmux
xwd1   D1 WEN1 wbl1 wblb1 VDDP VSS write_driver
xsa1   sbl1 sblb1 SAE PCH_HOLD Q1 QB1 VDDP VSS sense_amp

xws2a  RSELB0 WEN2 VSS VSS VDDP VDDP wsel2a sky130_fd_sc_hd__and2b_1
xws2b  RSELB1 WEN2 VSS VSS VDDP VDDP wsel2b sky130_fd_sc_hd__and2b_1
xmux2  BL4 BLB4 BL5 BLB5 RSELB0 RSELB1 wsel2a wsel2b sbl2 sblb2 wbl2 wblb2 VDDP VSS colmux
xwd2   D2 WEN2 wbl2 wblb2 VDDP VSS write_driver
xsa2   sbl2 sblb2 SAE PCH_HOLD Q2 QB2 VDDP VSS sense_amp

xws3a  RSELB0 WEN3 VSS VSS VDDP VDDP wsel3a sky130_fd_sc_hd__and2b_1
xws3b  RSELB1 WEN3 VSS VSS VDDP VDDP wsel3b sky130_fd_sc_hd__and2b_1
xmux3  BL6 BLB6 BL7 BLB7 RSELB0 RSELB1 wsel3a wsel3b sbl3 sblb3 wbl3 wblb3 VDDP VSS colmux
xwd3   D3 WEN3 wbl3 wblb3 VDDP VSS write_driver
xsa3   sbl3 sblb3 SAE PCH_HOLD Q3 QB3 VDDP VSS sense_amp

xws4a  RSELB0 WEN4 VSS VSS VDDP VDDP wsel4a sky130_fd_sc_hd__and2b_1
xws4b  RSELB1 WEN4 VSS VSS VDDP VDDP wsel4b sky130_fd_sc_hd__and2b_1
xmux4  BL8 BLB8 BL9 BLB9 RSELB0 RSELB1 wsel4a wsel4b sbl4 sblb4 wbl4 wblb4 VDDP VSS colmux
xwd4   D4 WEN4 wbl4 wblb4 VDDP VSS write_driver
xsa4   sbl4 sblb4 SAE PCH_HOLD Q4 QB4 VDDP VSS sense_amp

xws5a  RSELB0 WEN5 VSS VSS VDDP VDDP wsel5a sky130_fd_sc_hd__and2b_1
xws5b  RSELB1 WEN5 VSS VSS VDDP VDDP wsel5b sky130_fd_sc_hd__and2b_1
xmux5  BL10 BLB10 BL11 BLB11 RSELB0 RSELB1 wsel5a wsel5b sbl5 sblb5 wbl5 wblb5 VDDP VSS colmux
xwd5   D5 WEN5 wbl5 wblb5 VDDP VSS write_driver
xsa5   sbl5 sblb5 SAE PCH_HOLD Q5 QB5 VDDP VSS sense_amp

xws6a  RSELB0 WEN6 VSS VSS VDDP VDDP wsel6a sky130_fd_sc_hd__and2b_1
xws6b  RSELB1 WEN6 VSS VSS VDDP VDDP wsel6b sky130_fd_sc_hd__and2b_1
xmux6  BL12 BLB12 BL13 BLB13 RSELB0 RSELB1 wsel6a wsel6b sbl6 sblb6 wbl6 wblb6 VDDP VSS colmux
xwd6   D6 WEN6 wbl6 wblb6 VDDP VSS write_driver
xsa6   sbl6 sblb6 SAE PCH_HOLD Q6 QB6 VDDP VSS sense_amp

xws7a  RSELB0 WEN7 VSS VSS VDDP VDDP wsel7a sky130_fd_sc_hd__and2b_1
xws7b  RSELB1 WEN7 VSS VSS VDDP VDDP wsel7b sky130_fd_sc_hd__and2b_1
xmux7  BL14 BLB14 BL15 BLB15 RSELB0 RSELB1 wsel7a wsel7b sbl7 sblb7 wbl7 wblb7 VDDP VSS colmux
xwd7   D7 WEN7 wbl7 wblb7 VDDP VSS write_driver
xsa7   sbl7 sblb7 SAE PCH_HOLD Q7 QB7 VDDP VSS sense_amp

.ends column
