dahram model bench blocks
* ----------------------------------------------------------------------------
* model_blocks.sp  clock gates, decoder, wordline and sense amplifier
* ----------------------------------------------------------------------------

* Each block runs alone from ideal edges, with its fan-out as load. No
* block drives another, so no read path is simulated here.

vvddh  vddh  0  {vdd}
vvddp  vddp  0  {vdd}
vvddl  vddl  0  {min(vddl, vdd)}

* one edge at 2 ns for every block
vedge  edge_src 0  pwl(0 0 2n 0 2.3n {vdd})

* ----------------------------------------------------------------------------
* Clock gates, CLK_H to WLEN
* ----------------------------------------------------------------------------

xdclk    edge_src 0 0 vddh vddh  clk_h  sky130_fd_sc_hd__buf_4
xckbuf   clk_h 0 0 vddp vddp  ck  sky130_fd_sc_hd__clkbuf_4
xckdly1  ck    0 0 vddp vddp  ck_d1  sky130_fd_sc_hd__dlygate4sd3_1
xckdly2  ck_d1 0 0 vddp vddp  ck_d   sky130_fd_sc_hd__dlygate4sd3_1
xwlen    ck ck_d vddp 0 0 vddp vddp  wlen_c  sky130_fd_sc_hd__and3_4

* ck into 14 registers and the precharge gate
xlr0   ck 0 0 0 vddp vddp  r0  sky130_fd_sc_hd__dfxtp_1
xlr1   ck 0 0 0 vddp vddp  r1  sky130_fd_sc_hd__dfxtp_1
xlr2   ck 0 0 0 vddp vddp  r2  sky130_fd_sc_hd__dfxtp_1
xlr3   ck 0 0 0 vddp vddp  r3  sky130_fd_sc_hd__dfxtp_1
xlr4   ck 0 0 0 vddp vddp  r4  sky130_fd_sc_hd__dfxtp_1
xlr5   ck 0 0 0 vddp vddp  r5  sky130_fd_sc_hd__dfxtp_1
xlr6   ck 0 0 0 vddp vddp  r6  sky130_fd_sc_hd__dfxtp_1
xlr7   ck 0 0 0 vddp vddp  r7  sky130_fd_sc_hd__dfxtp_1
xlr8   ck 0 0 0 vddp vddp  r8  sky130_fd_sc_hd__dfxtp_1
xlr9   ck 0 0 0 vddp vddp  r9  sky130_fd_sc_hd__dfxtp_1
xlr10  ck 0 0 0 vddp vddp  r10 sky130_fd_sc_hd__dfxtp_1
xlr11  ck 0 0 0 vddp vddp  r11 sky130_fd_sc_hd__dfxtp_1
xlr12  ck 0 0 0 vddp vddp  r12 sky130_fd_sc_hd__dfxtp_1
xlr13  ck 0 0 0 vddp vddp  r13 sky130_fd_sc_hd__dfxtp_1
xlpch  ck ck_d 0 0 vddp vddp  pch_off  sky130_fd_sc_hd__or2_1

* WLEN into the delay chain, the low predecoder and the write enable gate
xlchain wlen_c chain_load vddp 0 delay_chain
xlpre   0 0 wlen_c pl0_c pl1_c pl2_c pl3_c vddp 0 predecoder
xlwen   wlen_c 0 0 0 vddp vddp  wen_c  sky130_fd_sc_hd__and2_2

* wires as in the macro's wire loads
cw_clk_h clk_h  0  15f
cw_wlen  wlen_c 0  4f

* ----------------------------------------------------------------------------
* Decoder, WLEN to WLB
* ----------------------------------------------------------------------------

* Row 15 selected. The wordline driver is loaded by a fixed 20 fF, since
* only its input matters here.
xdwlen   edge_src 0 0 vddp vddp  wlen_d  sky130_fd_sc_hd__buf_4
xpre     vddp vddp wlen_d pl0 pl1 pl2 pl3 vddp 0 predecoder
xrow15   vddp pl3 wlb15 vddp 0 row_nand
xrow3    0    pl3 wlb3  vddp 0 row_nand
xrow7    0    pl3 wlb7  vddp 0 row_nand
xrow11   0    pl3 wlb11 vddp 0 row_nand
xdrv15   wlb15 0 wl_d vddp 0 wl_driver
cl_wl_d  wl_d 0 20f
cw_wlen_d wlen_d 0 4f

* ----------------------------------------------------------------------------
* Wordline capacitance
* ----------------------------------------------------------------------------

* A row of 16 cells and the wordline wire, charged by 10 uA from 0 V. Every
* other cell holds 1.
vblw   blw  0  {vdd}
xrc0   blw blw wlc vddh 0 bitcell
xrc1   blw blw wlc vddh 0 bitcell
xrc2   blw blw wlc vddh 0 bitcell
xrc3   blw blw wlc vddh 0 bitcell
xrc4   blw blw wlc vddh 0 bitcell
xrc5   blw blw wlc vddh 0 bitcell
xrc6   blw blw wlc vddh 0 bitcell
xrc7   blw blw wlc vddh 0 bitcell
xrc8   blw blw wlc vddh 0 bitcell
xrc9   blw blw wlc vddh 0 bitcell
xrc10  blw blw wlc vddh 0 bitcell
xrc11  blw blw wlc vddh 0 bitcell
xrc12  blw blw wlc vddh 0 bitcell
xrc13  blw blw wlc vddh 0 bitcell
xrc14  blw blw wlc vddh 0 bitcell
xrc15  blw blw wlc vddh 0 bitcell
.ic v(xrc0.q)=0  v(xrc1.q)={vdd}  v(xrc2.q)=0  v(xrc3.q)={vdd}
.ic v(xrc4.q)=0  v(xrc5.q)={vdd}  v(xrc6.q)=0  v(xrc7.q)={vdd}
.ic v(xrc8.q)=0  v(xrc9.q)={vdd}  v(xrc10.q)=0 v(xrc11.q)={vdd}
.ic v(xrc12.q)=0 v(xrc13.q)={vdd} v(xrc14.q)=0 v(xrc15.q)={vdd}
.ic v(xrc0.qb)={vdd}  v(xrc1.qb)=0  v(xrc2.qb)={vdd}  v(xrc3.qb)=0
.ic v(xrc4.qb)={vdd}  v(xrc5.qb)=0  v(xrc6.qb)={vdd}  v(xrc7.qb)=0
.ic v(xrc8.qb)={vdd}  v(xrc9.qb)=0  v(xrc10.qb)={vdd} v(xrc11.qb)=0
.ic v(xrc12.qb)={vdd} v(xrc13.qb)=0 v(xrc14.qb)={vdd} v(xrc15.qb)=0
* the wordline wire of the drawn core, from its extraction
cw_wlc wlc 0 22.6f
.ic v(wlc)=0
iwl    0 wlc pwl(0 0 2n 0 2.01n 10u 60n 10u)

* ----------------------------------------------------------------------------
* Wordline driver
* ----------------------------------------------------------------------------

* WLB low, WL pulled from 0 V to VDDH in 100 ns
vwlf   wlf  0  pwl(0 0 10n 0 110n {vdd})
xdrvf  0 0 wlf vddp 0 wl_driver

* ----------------------------------------------------------------------------
* Sense amplifier and isolation gate
* ----------------------------------------------------------------------------

* Four copies read from ideal bitlines: a 0 and a 1, each at 100 mV and at
* 800 mV of split. The output latch starts opposite to the value read.
.subckt sense_block bl blb dout_h vddp vddh vddl
xmux  bl blb vddp vddp 0 vddp 0 0 sbl sblb vddp vddp vddp 0 colmux
xsae  0 sae_src 0 0 vddp vddp  sae  sky130_fd_sc_hd__and2b_2
vsae  sae_src 0  pwl(0 0 2n 0 2.3n {vdd})
cw_sae  sae  0  47.7f
cl_sae  sae  0  42f
xsa   sbl sblb sae 0 q qb vddp 0 sense_amp
xiso  qb 0 dout_h vddh 0 iso_gate
cw_dout dout_h 0 10f
xdown dout_h dout vddl 0 ls_down
.ends sense_block

vbl0s  bl0s  0  {vdd - 0.1}
vbl0l  bl0l  0  {vdd - 0.8}
vblb1s blb1s 0  {vdd - 0.1}
vblb1l blb1l 0  {vdd - 0.8}
xs0s  bl0s vddh dout0s vddp vddh vddl sense_block
xs0l  bl0l vddh dout0l vddp vddh vddl sense_block
xs1s  vddh blb1s dout1s vddp vddh vddl sense_block
xs1l  vddh blb1l dout1l vddp vddh vddl sense_block
.ic v(xs0s.xsa.m)={vdd} v(xs0s.xsa.mb)=0
.ic v(xs0l.xsa.m)={vdd} v(xs0l.xsa.mb)=0
.ic v(xs1s.xsa.m)=0 v(xs1s.xsa.mb)={vdd}
.ic v(xs1l.xsa.m)=0 v(xs1l.xsa.mb)={vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.csparam half = {vdd / 2}
.csparam tenth = {vdd / 20}

.control
set wr_singlescale
set wr_vecnames
save clk_h wlen_c wlen_d wlb15 wlc wlf i(vwlf)
+ xs0s.sae xs0s.qb dout0s xs0l.qb dout0l xs1s.qb dout1s xs1l.qb dout1l
tran 20p 112n 0 0.5n
rusage time

meas tran clk_at  when v(clk_h)=$&half  rise=1
meas tran wlen_at when v(wlen_c)=$&half rise=1
meas tran dec_at  when v(wlen_d)=$&half rise=1
meas tran wlb_at  when v(wlb15)=$&half  fall=1
meas tran wl_low  when v(wlc)=$&tenth   rise=1
meas tran wl_half when v(wlc)=$&half    rise=1
meas tran sae_at  when v(xs0s.sae)=$&half rise=1
meas tran qb0s    when v(xs0s.qb)=$&half  rise=1
meas tran qb0l    when v(xs0l.qb)=$&half  rise=1
meas tran qb1s    when v(xs1s.qb)=$&half  fall=1
meas tran qb1l    when v(xs1l.qb)=$&half  fall=1
meas tran out0s   when v(dout0s)=$&half   fall=1
meas tran out0l   when v(dout0l)=$&half   fall=1
meas tran out1s   when v(dout1s)=$&half   rise=1
meas tran out1l   when v(dout1l)=$&half   rise=1

let clock_ns     = 1e9 * (wlen_at - clk_at)
let decode_ns    = 1e9 * (wlb_at - dec_at)
let wordline_ff  = 1e15 * 10e-6 * (wl_half - wl_low) / (half - tenth)
let sense0_100   = 1e9 * (qb0s - sae_at)
let sense0_800   = 1e9 * (qb0l - sae_at)
let sense1_100   = 1e9 * (qb1s - sae_at)
let sense1_800   = 1e9 * (qb1l - sae_at)
let output0_ns   = 1e9 * (out0l - qb0l)
let output1_ns   = 1e9 * (out1l - qb1l)
echo "clock_ns = $&clock_ns"
echo "decode_ns = $&decode_ns"
echo "wordline_ff = $&wordline_ff"
echo "sense0_100_ns = $&sense0_100"
echo "sense0_800_ns = $&sense0_800"
echo "sense1_100_ns = $&sense1_100"
echo "sense1_800_ns = $&sense1_800"
echo "output0_ns = $&output0_ns"
echo "output1_ns = $&output1_ns"

* driver current into the wordline, in uA
let driver_v  = v(wlf)
let driver_ua = 1e6 * i(vwlf)
wrdata model_driver.dat driver_v driver_ua
.endc

.end
