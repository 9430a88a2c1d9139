drawn core testbench
* ----------------------------------------------------------------------------
* core.sp  far-row read and write of the drawn core
* ----------------------------------------------------------------------------

* The control block and decoder are drivers of the bench here, on their
* schematics, so their leaf cells come with them.
.include spice/control.spice
.include spice/decoder.spice
.include build/netlist/delay_chain.spice
.include build/netlist/predecoder.spice
.include build/netlist/row_nand.spice
.include build/netlist/wl_driver.spice
.include spice/array.spice
.include spice/column.spice
.include spice/core.spice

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

* Word 30 lies in row 15, the furthest from the sense amplifiers, in the even
* columns. It holds 0 and every other cell holds 1, so each read bitline
* carries the leakage of 15 cells against the read. Cycle 0 reads it, cycle 1
* writes FF over it and cycle 2 reads that back. Inputs change 2 ns after
* each falling edge of CLK.
vclk   clk_h   0  pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vwe    we_h    0  pwl(0 0 {1*tclk+2n} 0 {1*tclk+3n} {vdd} {2*tclk+2n} {vdd} {2*tclk+3n} 0)

va4    a4_h    0  {vdd}
va3    a3_h    0  {vdd}
va2    a2_h    0  {vdd}
va1    a1_h    0  {vdd}
va0    a0_h    0  0

vdin   din_h   0  {vdd}
vwm    wm_h    0  {vdd}

* ----------------------------------------------------------------------------
* Control, decoder and core
* ----------------------------------------------------------------------------

xcontrol clk_h we_h a4_h a3_h a2_h a1_h a0_h
+ din_h din_h din_h din_h din_h din_h din_h din_h
+ wm_h wm_h wm_h wm_h wm_h wm_h wm_h wm_h
+ pch_hold iso a4q a3q a2q a1q wlen pchb rselb0 rselb1 sae
+ d7 d6 d5 d4 d3 d2 d1 d0 wen7 wen6 wen5 wen4 wen3 wen2 wen1 wen0 vddp 0 control

xdecoder a4q a3q a2q a1q wlen iso
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 decoder

xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb rselb0 rselb1 sae pch_hold
+ d7 d6 d5 d4 d3 d2 d1 d0 wen7 wen6 wen5 wen4 wen3 wen2 wen1 wen0 q7 q6 q5 q4 q3 q2 q1 q0
+ qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vddh vddp 0 core

* every cell from its preload, and the output latches at 1 before the read of 0
.include tests/cases/core_preload.spice

*  name      node               level       control
s_m0       xcore.xcolumn_xsa0_m   preload_0   preload_on 0 preload_switch
s_m1       xcore.xcolumn_xsa1_m   preload_0   preload_on 0 preload_switch
s_m2       xcore.xcolumn_xsa2_m   preload_0   preload_on 0 preload_switch
s_m3       xcore.xcolumn_xsa3_m   preload_0   preload_on 0 preload_switch
s_m4       xcore.xcolumn_xsa4_m   preload_0   preload_on 0 preload_switch
s_m5       xcore.xcolumn_xsa5_m   preload_0   preload_on 0 preload_switch
s_m6       xcore.xcolumn_xsa6_m   preload_0   preload_on 0 preload_switch
s_m7       xcore.xcolumn_xsa7_m   preload_0   preload_on 0 preload_switch
s_mb0      xcore.xcolumn_xsa0_mb  0           preload_on 0 preload_switch
s_mb1      xcore.xcolumn_xsa1_mb  0           preload_on 0 preload_switch
s_mb2      xcore.xcolumn_xsa2_mb  0           preload_on 0 preload_switch
s_mb3      xcore.xcolumn_xsa3_mb  0           preload_on 0 preload_switch
s_mb4      xcore.xcolumn_xsa4_mb  0           preload_on 0 preload_switch
s_mb5      xcore.xcolumn_xsa5_mb  0           preload_on 0 preload_switch
s_mb6      xcore.xcolumn_xsa6_mb  0           preload_on 0 preload_switch
s_mb7      xcore.xcolumn_xsa7_mb  0           preload_on 0 preload_switch

* ----------------------------------------------------------------------------
* Reads
* ----------------------------------------------------------------------------

.csparam half = {vdd / 2}
.csparam tread0 = {tclk - 1n}
.csparam tread2 = {3 * tclk - 1n}
.csparam tstop = {3 * tclk}
.csparam tmax = {tclk / 20}

.control
save sae q0 q1 q2 q3 q4 q5 q6 q7
+ xcore.xcolumn_sbl0 xcore.xcolumn_sblb0 xcore.xcolumn_sbl1 xcore.xcolumn_sblb1
+ xcore.xcolumn_sbl2 xcore.xcolumn_sblb2 xcore.xcolumn_sbl3 xcore.xcolumn_sblb3
+ xcore.xcolumn_sbl4 xcore.xcolumn_sblb4 xcore.xcolumn_sbl5 xcore.xcolumn_sblb5
+ xcore.xcolumn_sbl6 xcore.xcolumn_sblb6 xcore.xcolumn_sbl7 xcore.xcolumn_sblb7
tran 0.5n $&tstop 0 $&tmax
* processor time of the run, for the run-time table of the design review
rusage time

* word 30 reads 00 in cycle 0 and FF in cycle 2
let read_errors = 0
let split_mv = 1e6
foreach bit 0 1 2 3 4 5 6 7
  meas tran first find v(q{$bit}) at=$&tread0
  meas tran second find v(q{$bit}) at=$&tread2
  if first > half
    let read_errors = read_errors + 1
  end
  if second < half
    let read_errors = read_errors + 1
  end
  meas tran sbl_sae find v(xcore.xcolumn_sbl{$bit}) when v(sae)=$&half rise=1
  meas tran sblb_sae find v(xcore.xcolumn_sblb{$bit}) when v(sae)=$&half rise=1
  let split = 1000 * (sblb_sae - sbl_sae)
  if split < split_mv
    let split_mv = split
  end
end
echo "read_errors = $&read_errors"
echo "split_mv = $&split_mv"
.endc

.end
