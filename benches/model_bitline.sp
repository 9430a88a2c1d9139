dahram model bench bitline
* ----------------------------------------------------------------------------
* model_bitline.sp  cell currents, bitline capacitance and mux limit
* ----------------------------------------------------------------------------

* Every circuit here is a single cell, a bare column or the column mux, each
* driven by ideal sources. Nothing of the control, decoder or sense path is
* simulated. Ramps last 100 ns, so the currents are quasi-static.

vvddh  vddh  0  {vdd}
vvddp  vddp  0  {vdd}

* ----------------------------------------------------------------------------
* Read current against the bitline
* ----------------------------------------------------------------------------

* cell holding 0, wordline high, BL pulled from VDDH to 0
vbl    bl_read   0  pwl(0 {vdd} 10n {vdd} 110n 0)
vblb   blb_read  0  {vdd}
vwl    wl_read   0  {vdd}
xread  bl_read blb_read wl_read vddh 0 bitcell
.ic v(xread.q)=0 v(xread.qb)={vdd}

* ----------------------------------------------------------------------------
* Read current against a threshold shift
* ----------------------------------------------------------------------------

* Access device alone: the wordline falls by the shift.
vbla   bl_access  0  {vdd}
vwla   wl_access  0  pwl(0 {vdd} 10n {vdd} 110n {0.25 * vdd})
xaccess bl_access vddh wl_access vddh 0 bitcell
.ic v(xaccess.q)=0 v(xaccess.qb)={vdd}

* Pull-down alone: the cell's ground and p-well, the wordline and BL
* all rise by the shift, so only the pull-down's gate drive falls. BLB stays
* at VDDH to keep QB from being pushed above the supply.
vshift shift      0  pwl(0 0 10n 0 110n {0.75 * vdd})
vblp   bl_pull    shift {vdd}
vwlp   wl_pull    shift {vdd}
xpull  bl_pull vddh wl_pull vddh shift bitcell
.ic v(xpull.q)=0 v(xpull.qb)={vdd}

* unselected cell holding 0, the leak onto a read bitline
vbll   bl_leak   0  {vdd}
xleak  bl_leak vddh 0 vddh 0 bitcell
.ic v(xleak.q)=0 v(xleak.qb)={vdd}

* ----------------------------------------------------------------------------
* Bitline capacitance
* ----------------------------------------------------------------------------

* Column 0 of a bit slice with its wordlines low, precharge off and the
* column selected into an idle sense amplifier. A 10 uA sink discharges BL
* for 2 ns from VDDH.
xc0    bl0 blb0 0 vddh 0 bitcell
xc1    bl0 blb0 0 vddh 0 bitcell
xc2    bl0 blb0 0 vddh 0 bitcell
xc3    bl0 blb0 0 vddh 0 bitcell
xc4    bl0 blb0 0 vddh 0 bitcell
xc5    bl0 blb0 0 vddh 0 bitcell
xc6    bl0 blb0 0 vddh 0 bitcell
xc7    bl0 blb0 0 vddh 0 bitcell
xc8    bl0 blb0 0 vddh 0 bitcell
xc9    bl0 blb0 0 vddh 0 bitcell
xc10   bl0 blb0 0 vddh 0 bitcell
xc11   bl0 blb0 0 vddh 0 bitcell
xc12   bl0 blb0 0 vddh 0 bitcell
xc13   bl0 blb0 0 vddh 0 bitcell
xc14   bl0 blb0 0 vddh 0 bitcell
xc15   bl0 blb0 0 vddh 0 bitcell

xpch0  bl0 blb0 vddp vddp precharge
xpch1  bl1 blb1 vddp vddp precharge
xmux   bl0 blb0 bl1 blb1 0 vddp 0 0 sbl0 sblb0 wbl0 wblb0 vddp 0 colmux
xwd    0 0 wbl0 wblb0 vddp 0 write_driver
xsa    sbl0 sblb0 0 vddp q0 qb0 vddp 0 sense_amp

* bitline wires of the drawn core, from its extraction
cw_bl0  bl0  0  7.0f
cw_blb0 blb0 0  7.0f
cw_bl1  bl1  0  7.0f
cw_blb1 blb1 0  7.0f

.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}
isink  bl0 0 pwl(0 0 1n 0 1.01n 10u 3n 10u 3.01n 0)

* ----------------------------------------------------------------------------
* Column mux limit
* ----------------------------------------------------------------------------

* Column 0 selected with BL0 at 0 V, SBL pulled down from VDDH. The select
* device stops passing charge as SBL nears its threshold.
vmbl   mbl0   0  0
vsbl   msbl   0  pwl(0 {vdd} 10n {vdd} 110n 0)
xmuxs  mbl0 vddp vddp vddp 0 vddp 0 0 msbl msblb mwbl mwblb vddp 0 colmux

.csparam vdd_level = {vdd}

.control
set wr_singlescale
set wr_vecnames
save bl0 bl_read shift wl_access msbl i(vbl) i(vwla) i(vbla) i(vblp) i(vbll) i(vsbl)
tran 50p 115n 0 0.5n
rusage time

meas tran bl_start find v(bl0) at=1n
meas tran bl_end   find v(bl0) at=3n
meas tran leak     find i(vbll) at=5n
let bitline_ff = 1e15 * 10e-6 * 2e-9 / (bl_start - bl_end)
let leak_ua = 1e6 * abs(leak)
echo "bitline_ff = $&bitline_ff"
echo "leak_ua = $&leak_ua"

* curves after the ramps start, current in uA
let bitline_v   = v(bl_read)
let cell_ua     = -1e6 * i(vbl)
let access_v    = vdd_level - v(wl_access)
let access_ua   = -1e6 * i(vbla)
let pulldown_v  = v(shift)
let pulldown_ua = -1e6 * i(vblp)
let mux_v       = v(msbl)
let mux_ua      = -1e6 * i(vsbl)
wrdata model_curves.dat bitline_v cell_ua access_v access_ua pulldown_v pulldown_ua mux_v mux_ua
.endc

.end
