dahram model bench bitline
* ----------------------------------------------------------------------------
* model_bitline.sp  cell read current and bitline capacitance
* ----------------------------------------------------------------------------

vvddh  vddh  0  {vdd}
vvddp  vddp  0  {vdd}

* ----------------------------------------------------------------------------
* Read current
* ----------------------------------------------------------------------------

* a cell holding 0 with its wordline and both bitlines at VDDH
vbl    bl_read  0  {vdd}
vblb   blb_read 0  {vdd}
vwl    wl_read  0  {vdd}
xread  bl_read blb_read wl_read vddh 0 bitcell
.ic v(xread.q)=0 v(xread.qb)={vdd}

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

cw_bl0  bl0  0  7.2f
cw_blb0 blb0 0  7.2f
cw_bl1  bl1  0  7.2f
cw_blb1 blb1 0  7.2f

.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}
isink  bl0 0 pwl(0 0 1n 0 1.01n 10u 3n 10u 3.01n 0)

.control
save bl0 i(vbl)
tran 10p 4n
rusage time
meas tran cell_current find i(vbl) at=0.5n
meas tran bl_start find v(bl0) at=1n
meas tran bl_end   find v(bl0) at=3n
let cell_ua = 1e6 * abs(cell_current)
let bitline_ff = 1e15 * 10e-6 * 2e-9 / (bl_start - bl_end)
echo "cell_ua = $&cell_ua"
echo "bitline_ff = $&bitline_ff"
.endc

.end
