* ----------------------------------------------------------------------------
* dahram.spice  top level of the dahram macro
* ----------------------------------------------------------------------------

.subckt dahram VDDL VDDH VSS CLK PD WE A4 A3 A2 A1 A0 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ WM7 WM6 WM5 WM4 WM3 WM2 WM1 WM0
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 READY

* ----------------------------------------------------------------------------
* Up-shifters and the drawn bank
* ----------------------------------------------------------------------------

xbank CLK WE A4 A3 A2 A1 A0 PD CLK_H WE_H A4_H A3_H A2_H A1_H A0_H DOUT0_H DOUT0
+ VDDL VDDH VSS ls_bank

xlsdin7 DIN7 PD DIN7_H VDDL VDDH VSS ls_up
xlsdin6 DIN6 PD DIN6_H VDDL VDDH VSS ls_up
xlsdin5 DIN5 PD DIN5_H VDDL VDDH VSS ls_up
xlsdin4 DIN4 PD DIN4_H VDDL VDDH VSS ls_up
xlsdin3 DIN3 PD DIN3_H VDDL VDDH VSS ls_up
xlsdin2 DIN2 PD DIN2_H VDDL VDDH VSS ls_up
xlsdin1 DIN1 PD DIN1_H VDDL VDDH VSS ls_up
xlsdin0 DIN0 PD DIN0_H VDDL VDDH VSS ls_up

xlswm7  WM7  PD WM7_H  VDDL VDDH VSS ls_up
xlswm6  WM6  PD WM6_H  VDDL VDDH VSS ls_up
xlswm5  WM5  PD WM5_H  VDDL VDDH VSS ls_up
xlswm4  WM4  PD WM4_H  VDDL VDDH VSS ls_up
xlswm3  WM3  PD WM3_H  VDDL VDDH VSS ls_up
xlswm2  WM2  PD WM2_H  VDDL VDDH VSS ls_up
xlswm1  WM1  PD WM1_H  VDDL VDDH VSS ls_up
xlswm0  WM0  PD WM0_H  VDDL VDDH VSS ls_up

* fail-safe, so power-down is read while VDDL is absent
xlspd PD PD_H VDDL VDDH VSS ls_up_fs

* ----------------------------------------------------------------------------
* Always-on island
* ----------------------------------------------------------------------------

xseq    CLK_H PD_H HDR_ON ISO PCH_HOLD READY_H VDDH VSS dahram_seq
xheader HDR_ON VDDP VDDH VSS header

xiso7 QB7 ISO DOUT7_H VDDH VSS iso_gate
xiso6 QB6 ISO DOUT6_H VDDH VSS iso_gate
xiso5 QB5 ISO DOUT5_H VDDH VSS iso_gate
xiso4 QB4 ISO DOUT4_H VDDH VSS iso_gate
xiso3 QB3 ISO DOUT3_H VDDH VSS iso_gate
xiso2 QB2 ISO DOUT2_H VDDH VSS iso_gate
xiso1 QB1 ISO DOUT1_H VDDH VSS iso_gate
xiso0 QB0 ISO DOUT0_H VDDH VSS iso_gate

* ----------------------------------------------------------------------------
* Gated periphery and array
* ----------------------------------------------------------------------------

xcontrol CLK_H WE_H A4_H A3_H A2_H A1_H A0_H
+ DIN7_H DIN6_H DIN5_H DIN4_H DIN3_H DIN2_H DIN1_H DIN0_H
+ WM7_H WM6_H WM5_H WM4_H WM3_H WM2_H WM1_H WM0_H
+ PCH_HOLD ISO A4Q A3Q A2Q A1Q WLEN PCHB RSELB0 RSELB1 SAE
+ D7 D6 D5 D4 D3 D2 D1 D0 WEN7 WEN6 WEN5 WEN4 WEN3 WEN2 WEN1 WEN0 VDDP VSS control

xdecoder A4Q A3Q A2Q A1Q WLEN ISO
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS decoder

xcore WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB RSELB0 RSELB1 SAE PCH_HOLD
+ D7 D6 D5 D4 D3 D2 D1 D0 WEN7 WEN6 WEN5 WEN4 WEN3 WEN2 WEN1 WEN0 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ QB7 QB6 QB5 QB4 QB3 QB2 QB1 QB0 VDDH VDDP VSS core

* ----------------------------------------------------------------------------
* Down-shifters
* ----------------------------------------------------------------------------

xlsdout7 DOUT7_H DOUT7 VDDL VSS ls_down
xlsdout6 DOUT6_H DOUT6 VDDL VSS ls_down
xlsdout5 DOUT5_H DOUT5 VDDL VSS ls_down
xlsdout4 DOUT4_H DOUT4 VDDL VSS ls_down
xlsdout3 DOUT3_H DOUT3 VDDL VSS ls_down
xlsdout2 DOUT2_H DOUT2 VDDL VSS ls_down
xlsdout1 DOUT1_H DOUT1 VDDL VSS ls_down
xlsready READY_H READY VDDL VSS ls_down

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

xwires CLK_H WE_H A4_H A3_H A2_H A1_H A0_H DIN7_H DIN6_H DIN5_H DIN4_H DIN3_H
+ DIN2_H DIN1_H DIN0_H WM7_H WM6_H WM5_H WM4_H WM3_H WM2_H WM1_H WM0_H DOUT7_H DOUT6_H DOUT5_H DOUT4_H DOUT3_H DOUT2_H DOUT1_H
+ DOUT0_H PD_H ISO WLEN VSS wires

.ends dahram
