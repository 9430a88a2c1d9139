* ----------------------------------------------------------------------------
* wires.spice  estimated wire loads of the macro
* ----------------------------------------------------------------------------

* Each load is its length times 0.10 to 0.15 fF/um (metal over field with
* its neighbours). Junctions and gates are in the devices themselves.

.subckt wires BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7
+ BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13
+ BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 CLK_H WE_H A4_H A3_H A2_H A1_H A0_H DIN7_H
+ DIN6_H DIN5_H DIN4_H DIN3_H DIN2_H DIN1_H DIN0_H WM7_H WM6_H WM5_H
+ WM4_H WM3_H WM2_H WM1_H WM0_H DOUT7_H DOUT6_H
+ DOUT5_H DOUT4_H DOUT3_H DOUT2_H DOUT1_H DOUT0_H PD_H ISO PCHB SAE WLEN
+ VSS

*  name       net        node  value        length   fF/um  route
cw_bl0       BL0        VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb0      BLB0       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl1       BL1        VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb1      BLB1       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl2       BL2        VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb2      BLB2       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl3       BL3        VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb3      BLB3       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl4       BL4        VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb4      BLB4       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl5       BL5        VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb5      BLB5       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl6       BL6        VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb6      BLB6       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl7       BL7        VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb7      BLB7       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl8       BL8        VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb8      BLB8       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl9       BL9        VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb9      BLB9       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl10      BL10       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb10     BLB10      VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl11      BL11       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb11     BLB11      VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl12      BL12       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb12     BLB12      VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl13      BL13       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb13     BLB13      VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl14      BL14       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb14     BLB14      VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_bl15      BL15       VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_blb15     BLB15      VSS     7.2f      $   60 um  0.12   bitline, array and column
cw_wl0       WL0        VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl1       WL1        VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl2       WL2        VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl3       WL3        VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl4       WL4        VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl5       WL5        VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl6       WL6        VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl7       WL7        VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl8       WL8        VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl9       WL9        VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl10      WL10       VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl11      WL11       VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl12      WL12       VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl13      WL13       VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl14      WL14       VSS     7.5f      $   50 um  0.15   wordline across 16 cells
cw_wl15      WL15       VSS     7.5f      $   50 um  0.15   wordline across 16 cells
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
cw_pchb      PCHB       VSS     6.0f      $   60 um  0.10   along 16 columns
cw_sae       SAE        VSS     6.0f      $   60 um  0.10   along 8 sense amplifiers
cw_wlen      WLEN       VSS     4.0f      $   40 um  0.10   control to predecoders

.ends wires
