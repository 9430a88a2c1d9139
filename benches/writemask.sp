write mask block testbench
* ----------------------------------------------------------------------------
* writemask.sp  masked writes through control, decoder and column
* ----------------------------------------------------------------------------

.include spice/control.spice
.include spice/decoder.spice
.include spice/column.spice

* ----------------------------------------------------------------------------
* Supplies and held controls
* ----------------------------------------------------------------------------

vvddh      vddh      0  {vdd}
vvddp      vddp      0  {vdd}
vpch_hold  pch_hold  0  0
viso       iso       0  0

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* Row 10 (A4..A1 = 1010) holds word 20 in the even columns and word 21 in
* the odd ones. Every write carries the complement of the stored word, so a
* mask that fails to pass leaves a bit unchanged and one that fails to block
* flips it. Word 20 is written with all masks high and then with 55 and AA,
* word 21 with all masks low and then with 69 and 96, so each of the 16 cells
* is both written and held by its own mask bit. The last cycle is a read
* whose masks and DIN would flip five bits if they were written.
*
*   cycle  word  WE  WM  DIN  word 20  word 21  (hex, after the cycle)
*   preload                      5A       C3
*     0     20   1   FF   A5     A5       C3
*     1     21   1   00   3C     A5       C3
*     2     20   1   55   5A     F0       C3
*     3     21   1   69   3C     F0       AA
*     4     20   1   AA   0F     5A       AA
*     5     21   1   96   55     5A       3C
*     6     21   0   6E   D3     5A       3C

* inputs change 2 ns after each falling edge of CLK
vclk   clk_h   0  pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})

va4    a4_h    0  {vdd}
va3    a3_h    0  0
va2    a2_h    0  {vdd}
va1    a1_h    0  0

va0    a0_h    0  pwl(0 0
+                     {1*tclk+2n} 0     {1*tclk+3n} {vdd}   {2*tclk+2n} {vdd} {2*tclk+3n} 0
+                     {3*tclk+2n} 0     {3*tclk+3n} {vdd}   {4*tclk+2n} {vdd} {4*tclk+3n} 0
+                     {5*tclk+2n} 0     {5*tclk+3n} {vdd})
vwe    we_h    0  pwl(0 {vdd}
+                     {6*tclk+2n} {vdd} {6*tclk+3n} 0)

vdin7  din7_h  0  pwl(0 {vdd}
+                     {1*tclk+2n} {vdd} {1*tclk+3n} 0       {6*tclk+2n} 0     {6*tclk+3n} {vdd})
vdin6  din6_h  0  pwl(0 0
+                     {2*tclk+2n} 0     {2*tclk+3n} {vdd}   {3*tclk+2n} {vdd} {3*tclk+3n} 0
+                     {5*tclk+2n} 0     {5*tclk+3n} {vdd})
vdin5  din5_h  0  pwl(0 {vdd}
+                     {2*tclk+2n} {vdd} {2*tclk+3n} 0       {3*tclk+2n} 0     {3*tclk+3n} {vdd}
+                     {4*tclk+2n} {vdd} {4*tclk+3n} 0)
vdin4  din4_h  0  pwl(0 0
+                     {1*tclk+2n} 0     {1*tclk+3n} {vdd}   {4*tclk+2n} {vdd} {4*tclk+3n} 0
+                     {5*tclk+2n} 0     {5*tclk+3n} {vdd})
vdin3  din3_h  0  pwl(0 0
+                     {1*tclk+2n} 0     {1*tclk+3n} {vdd}   {5*tclk+2n} {vdd} {5*tclk+3n} 0)
vdin2  din2_h  0  pwl(0 {vdd}
+                     {2*tclk+2n} {vdd} {2*tclk+3n} 0       {3*tclk+2n} 0     {3*tclk+3n} {vdd}
+                     {6*tclk+2n} {vdd} {6*tclk+3n} 0)
vdin1  din1_h  0  pwl(0 0
+                     {2*tclk+2n} 0     {2*tclk+3n} {vdd}   {3*tclk+2n} {vdd} {3*tclk+3n} 0
+                     {4*tclk+2n} 0     {4*tclk+3n} {vdd}   {5*tclk+2n} {vdd} {5*tclk+3n} 0
+                     {6*tclk+2n} 0     {6*tclk+3n} {vdd})
vdin0  din0_h  0  pwl(0 {vdd}
+                     {1*tclk+2n} {vdd} {1*tclk+3n} 0       {4*tclk+2n} 0     {4*tclk+3n} {vdd})

vwm7   wm7_h   0  pwl(0 {vdd}
+                     {1*tclk+2n} {vdd} {1*tclk+3n} 0       {4*tclk+2n} 0     {4*tclk+3n} {vdd}
+                     {6*tclk+2n} {vdd} {6*tclk+3n} 0)
vwm6   wm6_h   0  pwl(0 {vdd}
+                     {1*tclk+2n} {vdd} {1*tclk+3n} 0       {2*tclk+2n} 0     {2*tclk+3n} {vdd}
+                     {4*tclk+2n} {vdd} {4*tclk+3n} 0       {6*tclk+2n} 0     {6*tclk+3n} {vdd})
vwm5   wm5_h   0  pwl(0 {vdd}
+                     {1*tclk+2n} {vdd} {1*tclk+3n} 0       {3*tclk+2n} 0     {3*tclk+3n} {vdd}
+                     {5*tclk+2n} {vdd} {5*tclk+3n} 0       {6*tclk+2n} 0     {6*tclk+3n} {vdd})
vwm4   wm4_h   0  pwl(0 {vdd}
+                     {1*tclk+2n} {vdd} {1*tclk+3n} 0       {2*tclk+2n} 0     {2*tclk+3n} {vdd}
+                     {3*tclk+2n} {vdd} {3*tclk+3n} 0       {5*tclk+2n} 0     {5*tclk+3n} {vdd}
+                     {6*tclk+2n} {vdd} {6*tclk+3n} 0)
vwm3   wm3_h   0  pwl(0 {vdd}
+                     {1*tclk+2n} {vdd} {1*tclk+3n} 0       {3*tclk+2n} 0     {3*tclk+3n} {vdd}
+                     {5*tclk+2n} {vdd} {5*tclk+3n} 0       {6*tclk+2n} 0     {6*tclk+3n} {vdd})
vwm2   wm2_h   0  pwl(0 {vdd}
+                     {1*tclk+2n} {vdd} {1*tclk+3n} 0       {2*tclk+2n} 0     {2*tclk+3n} {vdd}
+                     {3*tclk+2n} {vdd} {3*tclk+3n} 0       {5*tclk+2n} 0     {5*tclk+3n} {vdd})
vwm1   wm1_h   0  pwl(0 {vdd}
+                     {1*tclk+2n} {vdd} {1*tclk+3n} 0       {4*tclk+2n} 0     {4*tclk+3n} {vdd})
vwm0   wm0_h   0  pwl(0 {vdd}
+                     {1*tclk+2n} {vdd} {1*tclk+3n} 0       {2*tclk+2n} 0     {2*tclk+3n} {vdd}
+                     {4*tclk+2n} {vdd} {4*tclk+3n} 0)

* ----------------------------------------------------------------------------
* Control, decoder and column
* ----------------------------------------------------------------------------

xcontrol clk_h we_h a4_h a3_h a2_h a1_h a0_h
+ din7_h din6_h din5_h din4_h din3_h din2_h din1_h din0_h
+ wm7_h wm6_h wm5_h wm4_h wm3_h wm2_h wm1_h wm0_h
+ pch_hold iso a4q a3q a2q a1q wlen pchb rselb0 rselb1 sae
+ d7 d6 d5 d4 d3 d2 d1 d0 wen7 wen6 wen5 wen4 wen3 wen2 wen1 wen0 vddp 0 control

xdecoder a4q a3q a2q a1q wlen iso
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 decoder

xcolumn bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ pchb rselb0 rselb1 sae pch_hold
+ d7 d6 d5 d4 d3 d2 d1 d0 wen7 wen6 wen5 wen4 wen3 wen2 wen1 wen0 q7 q6 q5 q4 q3 q2 q1 q0
+ qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vddp 0 column

* ----------------------------------------------------------------------------
* Row 10
* ----------------------------------------------------------------------------

xcell0   bl0   blb0   wl10  vddh 0 bitcell
xcell1   bl1   blb1   wl10  vddh 0 bitcell
xcell2   bl2   blb2   wl10  vddh 0 bitcell
xcell3   bl3   blb3   wl10  vddh 0 bitcell
xcell4   bl4   blb4   wl10  vddh 0 bitcell
xcell5   bl5   blb5   wl10  vddh 0 bitcell
xcell6   bl6   blb6   wl10  vddh 0 bitcell
xcell7   bl7   blb7   wl10  vddh 0 bitcell
xcell8   bl8   blb8   wl10  vddh 0 bitcell
xcell9   bl9   blb9   wl10  vddh 0 bitcell
xcell10  bl10  blb10  wl10  vddh 0 bitcell
xcell11  bl11  blb11  wl10  vddh 0 bitcell
xcell12  bl12  blb12  wl10  vddh 0 bitcell
xcell13  bl13  blb13  wl10  vddh 0 bitcell
xcell14  bl14  blb14  wl10  vddh 0 bitcell
xcell15  bl15  blb15  wl10  vddh 0 bitcell

* Preload switches stand in for .ic, which is slow in ngspice's operating
* point. Each storage node is tied to its level through 10 ohm there, and
* the switches open 30 ps into the transient.
vpreload_on  preload_on  0  pwl(0 1 20p 1 40p 0)
vpreload_hi  preload_hi  0  {vdd}
.model preload_switch sw vt=0.5 vh=0 ron=10 roff=1e15

*  name      node         level       control
s_c0q      xcell0.q     0           preload_on 0 preload_switch
s_c0b      xcell0.qb    preload_hi  preload_on 0 preload_switch
s_c1q      xcell1.q     preload_hi  preload_on 0 preload_switch
s_c1b      xcell1.qb    0           preload_on 0 preload_switch
s_c2q      xcell2.q     preload_hi  preload_on 0 preload_switch
s_c2b      xcell2.qb    0           preload_on 0 preload_switch
s_c3q      xcell3.q     preload_hi  preload_on 0 preload_switch
s_c3b      xcell3.qb    0           preload_on 0 preload_switch
s_c4q      xcell4.q     0           preload_on 0 preload_switch
s_c4b      xcell4.qb    preload_hi  preload_on 0 preload_switch
s_c5q      xcell5.q     0           preload_on 0 preload_switch
s_c5b      xcell5.qb    preload_hi  preload_on 0 preload_switch
s_c6q      xcell6.q     preload_hi  preload_on 0 preload_switch
s_c6b      xcell6.qb    0           preload_on 0 preload_switch
s_c7q      xcell7.q     0           preload_on 0 preload_switch
s_c7b      xcell7.qb    preload_hi  preload_on 0 preload_switch
s_c8q      xcell8.q     preload_hi  preload_on 0 preload_switch
s_c8b      xcell8.qb    0           preload_on 0 preload_switch
s_c9q      xcell9.q     0           preload_on 0 preload_switch
s_c9b      xcell9.qb    preload_hi  preload_on 0 preload_switch
s_c10q     xcell10.q    0           preload_on 0 preload_switch
s_c10b     xcell10.qb   preload_hi  preload_on 0 preload_switch
s_c11q     xcell11.q    0           preload_on 0 preload_switch
s_c11b     xcell11.qb   preload_hi  preload_on 0 preload_switch
s_c12q     xcell12.q    preload_hi  preload_on 0 preload_switch
s_c12b     xcell12.qb   0           preload_on 0 preload_switch
s_c13q     xcell13.q    preload_hi  preload_on 0 preload_switch
s_c13b     xcell13.qb   0           preload_on 0 preload_switch
s_c14q     xcell14.q    0           preload_on 0 preload_switch
s_c14b     xcell14.qb   preload_hi  preload_on 0 preload_switch
s_c15q     xcell15.q    preload_hi  preload_on 0 preload_switch
s_c15b     xcell15.qb   0           preload_on 0 preload_switch

* ----------------------------------------------------------------------------
* Wire and cell loads
* ----------------------------------------------------------------------------

* The 15 other cells of each column are lumped as their access junctions and
* overlap, 0.30 fF a cell with the wordline low and the bitline near VDDH
* (4.5 fF a bitline), measured at tt.
.subckt bitline_load BL BLB
cw_bl   BL   0  7.2f
cw_blb  BLB  0  7.2f
cj_bl   BL   0  4.5f
cj_blb  BLB  0  4.5f
.ends bitline_load

xload0   bl0   blb0   bitline_load
xload1   bl1   blb1   bitline_load
xload2   bl2   blb2   bitline_load
xload3   bl3   blb3   bitline_load
xload4   bl4   blb4   bitline_load
xload5   bl5   blb5   bitline_load
xload6   bl6   blb6   bitline_load
xload7   bl7   blb7   bitline_load
xload8   bl8   blb8   bitline_load
xload9   bl9   blb9   bitline_load
xload10  bl10  blb10  bitline_load
xload11  bl11  blb11  bitline_load
xload12  bl12  blb12  bitline_load
xload13  bl13  blb13  bitline_load
xload14  bl14  blb14  bitline_load
xload15  bl15  blb15  bitline_load

* wordline wires, and the 16 cell gates of the rows without cells at 0.76 fF
* each (tt)
cw_wl0    wl0    0  7.5f
cw_wl1    wl1    0  7.5f
cw_wl2    wl2    0  7.5f
cw_wl3    wl3    0  7.5f
cw_wl4    wl4    0  7.5f
cw_wl5    wl5    0  7.5f
cw_wl6    wl6    0  7.5f
cw_wl7    wl7    0  7.5f
cw_wl8    wl8    0  7.5f
cw_wl9    wl9    0  7.5f
cw_wl10   wl10   0  7.5f
cw_wl11   wl11   0  7.5f
cw_wl12   wl12   0  7.5f
cw_wl13   wl13   0  7.5f
cw_wl14   wl14   0  7.5f
cw_wl15   wl15   0  7.5f
cg_wl0    wl0    0  12.2f
cg_wl1    wl1    0  12.2f
cg_wl2    wl2    0  12.2f
cg_wl3    wl3    0  12.2f
cg_wl4    wl4    0  12.2f
cg_wl5    wl5    0  12.2f
cg_wl6    wl6    0  12.2f
cg_wl7    wl7    0  12.2f
cg_wl8    wl8    0  12.2f
cg_wl9    wl9    0  12.2f
cg_wl11   wl11   0  12.2f
cg_wl12   wl12   0  12.2f
cg_wl13   wl13   0  12.2f
cg_wl14   wl14   0  12.2f
cg_wl15   wl15   0  12.2f

cw_pchb   pchb   0  6.0f
cw_sae    sae    0  6.0f
cw_wlen   wlen   0  4.0f

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

.csparam tstop  = {7.5 * tclk}
.csparam tmax   = {tclk / 20}
.csparam period = {tclk}
.csparam upper  = {0.75 * vdd}
.csparam lower  = {0.25 * vdd}

.control
save xcell0.q xcell1.q xcell2.q xcell3.q xcell4.q xcell5.q xcell6.q xcell7.q
save xcell8.q xcell9.q xcell10.q xcell11.q xcell12.q xcell13.q xcell14.q xcell15.q
tran 0.5n $&tstop 0 $&tmax
* processor time of the run, for the run-time table of the design review
rusage time

* q of columns 0 to 15 at each check, the preload and then after cycles 0 to 6
compose check0 values 0 1 1 1 0 0 1 0 1 0 0 0 1 1 0 1
compose check1 values 1 1 0 1 1 0 0 0 0 0 1 0 0 1 1 1
compose check2 values 1 1 0 1 1 0 0 0 0 0 1 0 0 1 1 1
compose check3 values 0 1 0 1 0 0 0 0 1 0 1 0 1 1 1 1
compose check4 values 0 0 0 1 0 0 0 1 1 0 1 1 1 0 1 1
compose check5 values 0 0 1 1 0 0 1 1 1 0 0 1 1 0 0 1
compose check6 values 0 0 1 0 0 1 1 1 1 1 0 1 1 0 0 0
compose check7 values 0 0 1 0 0 1 1 1 1 1 0 1 1 0 0 0

* The preload is checked at 40 ns, before the first rising edge, and each
* cycle 40 ns after the falling edge that ends it. A level within a quarter
* of VDDH of the middle counts as wrong, and so does a measure that fails,
* since the level then keeps its impossible start value.
let mask_write_errors = 0
foreach check 0 1 2 3 4 5 6 7
  let expected = check{$check}
  let when = ({$check} + 0.4) * period
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = -1
    meas tran level find v(xcell{$column}.q) at=$&when
    let high = expected[{$column}] * (level gt upper)
    let low = (1 - expected[{$column}]) * (level lt lower) * (level gt -0.5)
    let mask_write_errors = mask_write_errors + 1 - high - low
  end
end
echo "mask_write_errors = $&mask_write_errors"
.endc

.end
