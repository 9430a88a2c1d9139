dahram model bench read path
* ----------------------------------------------------------------------------
* model_core.sp  VDDH read path from CLK_H to DOUT0_H
* ----------------------------------------------------------------------------

* The control block and decoder of the macro drive one bit slice: columns 0
* and 1 with their 32 cells, precharge, column mux, write driver, sense
* amplifier and isolation gate. Word 0 (row 0, column 0) holds 0 and is read
* at the first rising edge, word 31 (row 15, column 1) holds 1 and is read at
* the second, so DOUT0_H moves both ways. Every other cell holds the opposite
* of the word read on its bitlines.

.include spice/control.spice
.include spice/decoder.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvddh  vddh  0  {vdd}
vvddp  vddp  0  {vdd}
vvddl  vddl  0  {min(vddl, vdd)}

* ----------------------------------------------------------------------------
* Clock and register inputs
* ----------------------------------------------------------------------------

* CLK_H rises at 50 ns and 150 ns. The address and WE change at 2 ns after
* the falling edges, as the pins do.
vclk   clk_src  0  pulse(0 {vdd} 50n 0.3n 0.3n 49.7n 100n)
vaddr  addr_src 0  pwl(0 0 102n 0 102.3n {vdd})

xdclk  clk_src  0 0 vddh vddh  clk_h  sky130_fd_sc_hd__buf_4
xda4   addr_src 0 0 vddh vddh  a4_h   sky130_fd_sc_hd__buf_1
xda3   addr_src 0 0 vddh vddh  a3_h   sky130_fd_sc_hd__buf_1
xda2   addr_src 0 0 vddh vddh  a2_h   sky130_fd_sc_hd__buf_1
xda1   addr_src 0 0 vddh vddh  a1_h   sky130_fd_sc_hd__buf_1
xda0   addr_src 0 0 vddh vddh  a0_h   sky130_fd_sc_hd__buf_1
xdwe   0        0 0 vddh vddh  we_h   sky130_fd_sc_hd__buf_1
xddin  0        0 0 vddh vddh  din_h  sky130_fd_sc_hd__buf_1
xdhold 0        0 0 vddh vddh  pch_hold sky130_fd_sc_hd__buf_1
xdiso  0        0 0 vddh vddh  iso    sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Control and decoder
* ----------------------------------------------------------------------------

xcontrol clk_h we_h a4_h a3_h a2_h a1_h a0_h
+ din_h din_h din_h din_h din_h din_h din_h din_h
+ pch_hold iso a4q a3q a2q a1q wlen pchb rselb0 rselb1 wsel0 wsel1 wen sae
+ d7 d6 d5 d4 d3 d2 d1 d0 vddp 0 control

xdecoder a4q a3q a2q a1q wlen iso
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 decoder

* ----------------------------------------------------------------------------
* Bit slice
* ----------------------------------------------------------------------------

xc0r0   bl0 blb0 wl0  vddh 0 bitcell
xc0r1   bl0 blb0 wl1  vddh 0 bitcell
xc0r2   bl0 blb0 wl2  vddh 0 bitcell
xc0r3   bl0 blb0 wl3  vddh 0 bitcell
xc0r4   bl0 blb0 wl4  vddh 0 bitcell
xc0r5   bl0 blb0 wl5  vddh 0 bitcell
xc0r6   bl0 blb0 wl6  vddh 0 bitcell
xc0r7   bl0 blb0 wl7  vddh 0 bitcell
xc0r8   bl0 blb0 wl8  vddh 0 bitcell
xc0r9   bl0 blb0 wl9  vddh 0 bitcell
xc0r10  bl0 blb0 wl10 vddh 0 bitcell
xc0r11  bl0 blb0 wl11 vddh 0 bitcell
xc0r12  bl0 blb0 wl12 vddh 0 bitcell
xc0r13  bl0 blb0 wl13 vddh 0 bitcell
xc0r14  bl0 blb0 wl14 vddh 0 bitcell
xc0r15  bl0 blb0 wl15 vddh 0 bitcell
xc1r0   bl1 blb1 wl0  vddh 0 bitcell
xc1r1   bl1 blb1 wl1  vddh 0 bitcell
xc1r2   bl1 blb1 wl2  vddh 0 bitcell
xc1r3   bl1 blb1 wl3  vddh 0 bitcell
xc1r4   bl1 blb1 wl4  vddh 0 bitcell
xc1r5   bl1 blb1 wl5  vddh 0 bitcell
xc1r6   bl1 blb1 wl6  vddh 0 bitcell
xc1r7   bl1 blb1 wl7  vddh 0 bitcell
xc1r8   bl1 blb1 wl8  vddh 0 bitcell
xc1r9   bl1 blb1 wl9  vddh 0 bitcell
xc1r10  bl1 blb1 wl10 vddh 0 bitcell
xc1r11  bl1 blb1 wl11 vddh 0 bitcell
xc1r12  bl1 blb1 wl12 vddh 0 bitcell
xc1r13  bl1 blb1 wl13 vddh 0 bitcell
xc1r14  bl1 blb1 wl14 vddh 0 bitcell
xc1r15  bl1 blb1 wl15 vddh 0 bitcell

.ic v(xc0r0.q)=0      v(xc0r0.qb)={vdd}
.ic v(xc0r1.q)={vdd}  v(xc0r1.qb)=0
.ic v(xc0r2.q)={vdd}  v(xc0r2.qb)=0
.ic v(xc0r3.q)={vdd}  v(xc0r3.qb)=0
.ic v(xc0r4.q)={vdd}  v(xc0r4.qb)=0
.ic v(xc0r5.q)={vdd}  v(xc0r5.qb)=0
.ic v(xc0r6.q)={vdd}  v(xc0r6.qb)=0
.ic v(xc0r7.q)={vdd}  v(xc0r7.qb)=0
.ic v(xc0r8.q)={vdd}  v(xc0r8.qb)=0
.ic v(xc0r9.q)={vdd}  v(xc0r9.qb)=0
.ic v(xc0r10.q)={vdd} v(xc0r10.qb)=0
.ic v(xc0r11.q)={vdd} v(xc0r11.qb)=0
.ic v(xc0r12.q)={vdd} v(xc0r12.qb)=0
.ic v(xc0r13.q)={vdd} v(xc0r13.qb)=0
.ic v(xc0r14.q)={vdd} v(xc0r14.qb)=0
.ic v(xc0r15.q)={vdd} v(xc0r15.qb)=0
.ic v(xc1r0.q)=0      v(xc1r0.qb)={vdd}
.ic v(xc1r1.q)=0      v(xc1r1.qb)={vdd}
.ic v(xc1r2.q)=0      v(xc1r2.qb)={vdd}
.ic v(xc1r3.q)=0      v(xc1r3.qb)={vdd}
.ic v(xc1r4.q)=0      v(xc1r4.qb)={vdd}
.ic v(xc1r5.q)=0      v(xc1r5.qb)={vdd}
.ic v(xc1r6.q)=0      v(xc1r6.qb)={vdd}
.ic v(xc1r7.q)=0      v(xc1r7.qb)={vdd}
.ic v(xc1r8.q)=0      v(xc1r8.qb)={vdd}
.ic v(xc1r9.q)=0      v(xc1r9.qb)={vdd}
.ic v(xc1r10.q)=0     v(xc1r10.qb)={vdd}
.ic v(xc1r11.q)=0     v(xc1r11.qb)={vdd}
.ic v(xc1r12.q)=0     v(xc1r12.qb)={vdd}
.ic v(xc1r13.q)=0     v(xc1r13.qb)={vdd}
.ic v(xc1r14.q)=0     v(xc1r14.qb)={vdd}
.ic v(xc1r15.q)={vdd} v(xc1r15.qb)=0

xpch0  bl0 blb0 pchb vddp precharge
xpch1  bl1 blb1 pchb vddp precharge
* precharge of the other 14 columns, on PCHB
xpchl2   bll2 blbl2 pchb vddp precharge
xpchl3   bll3 blbl3 pchb vddp precharge
xpchl4   bll4 blbl4 pchb vddp precharge
xpchl5   bll5 blbl5 pchb vddp precharge
xpchl6   bll6 blbl6 pchb vddp precharge
xpchl7   bll7 blbl7 pchb vddp precharge
xpchl8   bll8 blbl8 pchb vddp precharge
xpchl9   bll9 blbl9 pchb vddp precharge
xpchl10  bll10 blbl10 pchb vddp precharge
xpchl11  bll11 blbl11 pchb vddp precharge
xpchl12  bll12 blbl12 pchb vddp precharge
xpchl13  bll13 blbl13 pchb vddp precharge
xpchl14  bll14 blbl14 pchb vddp precharge
xpchl15  bll15 blbl15 pchb vddp precharge

xmux   bl0 blb0 bl1 blb1 rselb0 rselb1 wsel0 wsel1 sbl0 sblb0 wbl0 wblb0 vddp 0 colmux
xwd    d0 wen wbl0 wblb0 vddp 0 write_driver
xsa    sbl0 sblb0 sae pch_hold q0 qb0 vddp 0 sense_amp
xiso   qb0 iso dout0_h vddh 0 iso_gate
xdown  dout0_h dout0 vddl 0 ls_down

* output latch holds 1 before the first read
.ic v(xsa.m)={vdd} v(xsa.mb)=0

* ----------------------------------------------------------------------------
* Wire and gate loads
* ----------------------------------------------------------------------------

* wires as in the macro's wire loads; each wordline also carries the other
* 14 cells of its row (0.76 fF a cell) and SAE the other seven sense
* amplifiers (6 fF each), both measured at tt
cw_bl0   bl0     0  7.2f
cw_blb0  blb0    0  7.2f
cw_bl1   bl1     0  7.2f
cw_blb1  blb1    0  7.2f
cw_clk_h clk_h   0  15f
cw_wlen  wlen    0  4f
cw_sae   sae     0  6f
cw_pchb  pchb    0  6f
cw_dout0 dout0_h 0  10f
cl_sae   sae     0  42f
cw_bll2   bll2 0 7.2f
cw_blbl2  blbl2 0 7.2f
cw_bll3   bll3 0 7.2f
cw_blbl3  blbl3 0 7.2f
cw_bll4   bll4 0 7.2f
cw_blbl4  blbl4 0 7.2f
cw_bll5   bll5 0 7.2f
cw_blbl5  blbl5 0 7.2f
cw_bll6   bll6 0 7.2f
cw_blbl6  blbl6 0 7.2f
cw_bll7   bll7 0 7.2f
cw_blbl7  blbl7 0 7.2f
cw_bll8   bll8 0 7.2f
cw_blbl8  blbl8 0 7.2f
cw_bll9   bll9 0 7.2f
cw_blbl9  blbl9 0 7.2f
cw_bll10  bll10 0 7.2f
cw_blbl10 blbl10 0 7.2f
cw_bll11  bll11 0 7.2f
cw_blbl11 blbl11 0 7.2f
cw_bll12  bll12 0 7.2f
cw_blbl12 blbl12 0 7.2f
cw_bll13  bll13 0 7.2f
cw_blbl13 blbl13 0 7.2f
cw_bll14  bll14 0 7.2f
cw_blbl14 blbl14 0 7.2f
cw_bll15  bll15 0 7.2f
cw_blbl15 blbl15 0 7.2f
cl_wl0   wl0     0  18.1f
cl_wl1   wl1     0  18.1f
cl_wl2   wl2     0  18.1f
cl_wl3   wl3     0  18.1f
cl_wl4   wl4     0  18.1f
cl_wl5   wl5     0  18.1f
cl_wl6   wl6     0  18.1f
cl_wl7   wl7     0  18.1f
cl_wl8   wl8     0  18.1f
cl_wl9   wl9     0  18.1f
cl_wl10  wl10    0  18.1f
cl_wl11  wl11    0  18.1f
cl_wl12  wl12    0  18.1f
cl_wl13  wl13    0  18.1f
cl_wl14  wl14    0  18.1f
cl_wl15  wl15    0  18.1f

* ----------------------------------------------------------------------------
* Stage times
* ----------------------------------------------------------------------------

.csparam half = {vdd / 2}
.csparam high = {0.9 * vdd}

.control
save clk_h a1q wlen wl0 wl15 sae sbl0 sblb0 qb0 dout0_h
tran 20p 200n 0 1n
rusage time

* read of word 0 at 50 ns, then of word 31 at 150 ns
let start = 40n
let index = 1
while index <= 2
  meas tran clk_at   when v(clk_h)=$&half   rise=1 td=$&start
  meas tran q_at     when v(a1q)=$&half     cross=1 td=$&start
  meas tran wlen_at  when v(wlen)=$&half    rise=1 td=$&start
  meas tran sae_at   when v(sae)=$&half     rise=1 td=$&start
  meas tran sbl_sae  find v(sbl0)  when v(sae)=$&half rise=1 td=$&start
  meas tran sblb_sae find v(sblb0) when v(sae)=$&half rise=1 td=$&start
  meas tran out_at   when v(dout0_h)=$&half cross=1 td=$&start
  if index = 1
    meas tran wl_at  when v(wl0)=$&high     rise=1 td=$&start
    meas tran wl_mid when v(wl0)=$&half     rise=1 td=$&start
    meas tran qb_at  when v(qb0)=$&half     rise=1 td=$&start
  else
    meas tran wl_at  when v(wl15)=$&high    rise=1 td=$&start
    meas tran wl_mid when v(wl15)=$&half    rise=1 td=$&start
    meas tran qb_at  when v(qb0)=$&half     fall=1 td=$&start
  end
  let register_ns  = 1e9 * (q_at - clk_at)
  let clock_ns     = 1e9 * (wlen_at - clk_at)
  let wordline_ns  = 1e9 * (wl_at - wlen_at)
  let develop_ns   = 1e9 * (sae_at - wl_mid)
  let chain_ns     = 1e9 * (sae_at - wlen_at)
  let sense_ns     = 1e9 * (qb_at - sae_at)
  let output_ns    = 1e9 * (out_at - qb_at)
  let core_ns      = 1e9 * (out_at - clk_at)
  let split_mv     = 1000 * abs(sblb_sae - sbl_sae)
  echo "read = $&index"
  echo "register_ns = $&register_ns"
  echo "clock_ns = $&clock_ns"
  echo "wordline_ns = $&wordline_ns"
  echo "develop_ns = $&develop_ns"
  echo "chain_ns = $&chain_ns"
  echo "sense_ns = $&sense_ns"
  echo "output_ns = $&output_ns"
  echo "core_ns = $&core_ns"
  echo "split_mv = $&split_mv"
  let start = 140n
  let index = index + 1
end
.endc

.end
