* ----------------------------------------------------------------------------
* wires.spice  estimated wire loads of the macro
* ----------------------------------------------------------------------------

* Each load is its length times 0.10 to 0.15 fF/um (metal over field with
* its neighbours). Junctions and gates are in the devices themselves. The
* bitlines, wordlines, PCHB and SAE lie inside the drawn core and take their
* loads from its extraction.

.subckt wires CLK_H WE_H A4_H A3_H A2_H A1_H A0_H DIN7_H DIN6_H DIN5_H DIN4_H
+ DIN3_H DIN2_H DIN1_H DIN0_H WM7_H WM6_H WM5_H WM4_H WM3_H WM2_H WM1_H WM0_H
+ DOUT7_H DOUT6_H DOUT5_H DOUT4_H DOUT3_H DOUT2_H DOUT1_H DOUT0_H PD_H ISO WLEN
+ VSS

*  name       net        node  value        length   fF/um  route
cw_clk_h     CLK_H      VSS    15.0f      $  150 um  0.10   bank to registers and sequencer
cw_we_h      WE_H       VSS    10.0f      $  100 um  0.10   bank to registers
cw_a4_h      A4_H       VSS    10.0f      $  100 um  0.10   bank to registers
cw_a3_h      A3_H       VSS    10.0f      $  100 um  0.10   bank to registers
cw_a2_h      A2_H       VSS    10.0f      $  100 um  0.10   bank to registers
cw_a1_h      A1_H       VSS    10.0f      $  100 um  0.10   bank to registers
cw_a0_h      A0_H       VSS    10.0f      $  100 um  0.10   bank to registers
cw_din7_h    DIN7_H     VSS     8.0f      $   80 um  0.10   shifter to register
cw_din6_h    DIN6_H     VSS     8.0f      $   80 um  0.10   shifter to register
cw_din5_h    DIN5_H     VSS     8.0f      $   80 um  0.10   shifter to register
cw_din4_h    DIN4_H     VSS     8.0f      $   80 um  0.10   shifter to register
cw_din3_h    DIN3_H     VSS     8.0f      $   80 um  0.10   shifter to register
cw_din2_h    DIN2_H     VSS     8.0f      $   80 um  0.10   shifter to register
cw_din1_h    DIN1_H     VSS     8.0f      $   80 um  0.10   shifter to register
cw_din0_h    DIN0_H     VSS     8.0f      $   80 um  0.10   shifter to register
cw_wm7_h     WM7_H      VSS     8.0f      $   80 um  0.10   shifter to register
cw_wm6_h     WM6_H      VSS     8.0f      $   80 um  0.10   shifter to register
cw_wm5_h     WM5_H      VSS     8.0f      $   80 um  0.10   shifter to register
cw_wm4_h     WM4_H      VSS     8.0f      $   80 um  0.10   shifter to register
cw_wm3_h     WM3_H      VSS     8.0f      $   80 um  0.10   shifter to register
cw_wm2_h     WM2_H      VSS     8.0f      $   80 um  0.10   shifter to register
cw_wm1_h     WM1_H      VSS     8.0f      $   80 um  0.10   shifter to register
cw_wm0_h     WM0_H      VSS     8.0f      $   80 um  0.10   shifter to register
cw_dout7_h   DOUT7_H    VSS    10.0f      $  100 um  0.10   isolation gate to down-shifter
cw_dout6_h   DOUT6_H    VSS    10.0f      $  100 um  0.10   isolation gate to down-shifter
cw_dout5_h   DOUT5_H    VSS    10.0f      $  100 um  0.10   isolation gate to down-shifter
cw_dout4_h   DOUT4_H    VSS    10.0f      $  100 um  0.10   isolation gate to down-shifter
cw_dout3_h   DOUT3_H    VSS    10.0f      $  100 um  0.10   isolation gate to down-shifter
cw_dout2_h   DOUT2_H    VSS    10.0f      $  100 um  0.10   isolation gate to down-shifter
cw_dout1_h   DOUT1_H    VSS    10.0f      $  100 um  0.10   isolation gate to down-shifter
cw_dout0_h   DOUT0_H    VSS    10.0f      $  100 um  0.10   isolation gate to down-shifter
cw_pd_h      PD_H       VSS     6.0f      $   60 um  0.10   shifter to sequencer
cw_iso       ISO        VSS    15.0f      $  150 um  0.10   sequencer to clamps and gates
cw_wlen      WLEN       VSS     4.0f      $   40 um  0.10   control to predecoders

.ends wires
