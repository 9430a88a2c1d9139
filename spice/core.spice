* ----------------------------------------------------------------------------
* core.spice  drawn array and column periphery
* ----------------------------------------------------------------------------

.subckt core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB RSELB0 RSELB1 SAE PCH_HOLD
+ D7 D6 D5 D4 D3 D2 D1 D0 WEN7 WEN6 WEN5 WEN4 WEN3 WEN2 WEN1 WEN0 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ QB7 QB6 QB5 QB4 QB3 QB2 QB1 QB0 VDDH VDDP VSS

xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDH VSS array

xcolumn BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ PCHB RSELB0 RSELB1 SAE PCH_HOLD
+ D7 D6 D5 D4 D3 D2 D1 D0 WEN7 WEN6 WEN5 WEN4 WEN3 WEN2 WEN1 WEN0 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ QB7 QB6 QB5 QB4 QB3 QB2 QB1 QB0 VDDP VSS column

.ends core
