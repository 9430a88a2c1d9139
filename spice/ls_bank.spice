* ----------------------------------------------------------------------------
* ls_bank.spice  drawn bank of input and output level shifters
* ----------------------------------------------------------------------------

.subckt ls_bank CLK WE A4 A3 A2 A1 A0 PD CLK_H WE_H A4_H A3_H A2_H A1_H A0_H
+ DOUT0_H DOUT0 VDDL VDDH VSS

* up-shifters, gated by PD
xclk CLK PD CLK_H VDDL VDDH VSS ls_up
xwe  WE  PD WE_H  VDDL VDDH VSS ls_up
xa4  A4  PD A4_H  VDDL VDDH VSS ls_up
xa3  A3  PD A3_H  VDDL VDDH VSS ls_up
xa2  A2  PD A2_H  VDDL VDDH VSS ls_up
xa1  A1  PD A1_H  VDDL VDDH VSS ls_up
xa0  A0  PD A0_H  VDDL VDDH VSS ls_up

* down-shifter
xdout0 DOUT0_H DOUT0 VDDL VSS ls_down

.ends ls_bank
