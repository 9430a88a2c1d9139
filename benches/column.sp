column slice read testbench
* ----------------------------------------------------------------------------
* column.sp  far-cell read of one column slice with mismatch
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvddh  vddh  0  {vdd}
vvddp  vddp  0  {vdd}

* ----------------------------------------------------------------------------
* Bitcells
* ----------------------------------------------------------------------------

* Row 15, the far end of the bitline, holds 0 and is read. The other rows
* hold 1 and leak into BLB with their wordlines low.
xcell0   bl0 blb0 0    vddh 0 bitcell
xcell1   bl0 blb0 0    vddh 0 bitcell
xcell2   bl0 blb0 0    vddh 0 bitcell
xcell3   bl0 blb0 0    vddh 0 bitcell
xcell4   bl0 blb0 0    vddh 0 bitcell
xcell5   bl0 blb0 0    vddh 0 bitcell
xcell6   bl0 blb0 0    vddh 0 bitcell
xcell7   bl0 blb0 0    vddh 0 bitcell
xcell8   bl0 blb0 0    vddh 0 bitcell
xcell9   bl0 blb0 0    vddh 0 bitcell
xcell10  bl0 blb0 0    vddh 0 bitcell
xcell11  bl0 blb0 0    vddh 0 bitcell
xcell12  bl0 blb0 0    vddh 0 bitcell
xcell13  bl0 blb0 0    vddh 0 bitcell
xcell14  bl0 blb0 0    vddh 0 bitcell
xcell15  bl0 blb0 wl15 vddh 0 bitcell

.ic v(xcell15.q)=0     v(xcell15.qb)={vdd}
.ic v(xcell0.q)={vdd}  v(xcell0.qb)=0
.ic v(xcell1.q)={vdd}  v(xcell1.qb)=0
.ic v(xcell2.q)={vdd}  v(xcell2.qb)=0
.ic v(xcell3.q)={vdd}  v(xcell3.qb)=0
.ic v(xcell4.q)={vdd}  v(xcell4.qb)=0
.ic v(xcell5.q)={vdd}  v(xcell5.qb)=0
.ic v(xcell6.q)={vdd}  v(xcell6.qb)=0
.ic v(xcell7.q)={vdd}  v(xcell7.qb)=0
.ic v(xcell8.q)={vdd}  v(xcell8.qb)=0
.ic v(xcell9.q)={vdd}  v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0

* ----------------------------------------------------------------------------
* Precharge, column mux, write driver and sense amplifier
* ----------------------------------------------------------------------------

xpch0  bl0 blb0 pchb vddp precharge
xpch1  bl1 blb1 pchb vddp precharge
xmux   bl0 blb0 bl1 blb1 rselb0 rselb1 wsel0 wsel1 sbl0 sblb0 wbl0 wblb0 vddp 0 colmux
xwd    d0 wen wbl0 wblb0 vddp 0 write_driver
xsa    sbl0 sblb0 sae pch_hold q0 qb0 vddp 0 sense_amp
xiso   qb0 iso dout0_h vddh 0 iso_gate

* output latch holds the opposite of the stored value before the read
.ic v(xsa.m)={vdd} v(xsa.mb)=0

* ----------------------------------------------------------------------------
* Wordline path
* ----------------------------------------------------------------------------

* WLEN into the macro's own predecoder, row NAND2 and wordline driver, and
* into the delay chain and SAE gate of the control block, so SAE keeps its
* delay behind the wordline at each corner.
xpre   vddp vddp wlen pl0 pl1 pl2 pl3 vddp 0 predecoder
xrow15 vddp pl3 wlb15 vddp 0 row_nand
xrow3  0    pl3 wlb3  vddp 0 row_nand
xrow7  0    pl3 wlb7  vddp 0 row_nand
xrow11 0    pl3 wlb11 vddp 0 row_nand
xdrv15 wlb15 iso wl15 vddp 0 wl_driver

xdly   wlen sae_d vddp 0 delay_chain
xsae   0 sae_d 0 0 vddp vddp sae sky130_fd_sc_hd__and2b_2

* ----------------------------------------------------------------------------
* Bench drivers
* ----------------------------------------------------------------------------

* Precharge ends at the clock edge (1 ns) and WLEN follows 1.5 ns later, the
* lag of the control block's clock delay gates.
vpch   pch_src  0  pwl(0 0 1n 0 1.1n {vdd})
vwlen  wlen_src 0  pwl(0 0 2.5n 0 2.6n {vdd})
xdpch  pch_src  0 0 vddp vddp pchb  sky130_fd_sc_hd__buf_4
xdwlen wlen_src 0 0 vddp vddp wlen  sky130_fd_sc_hd__buf_4

* static controls of a read of column 0
xdrsel0 0 0 0 vddp vddp rselb0  sky130_fd_sc_hd__buf_2
xdrsel1 0 0 0 vddp vddp rselb1  sky130_fd_sc_hd__inv_2
xdwen   0 0 0 vddp vddp wen     sky130_fd_sc_hd__buf_2
xdwsel0 0 0 0 vddp vddp wsel0   sky130_fd_sc_hd__buf_2
xdwsel1 0 0 0 vddp vddp wsel1   sky130_fd_sc_hd__buf_2
xdd0    0 0 0 vddp vddp d0      sky130_fd_sc_hd__buf_1
xdhold  0 0 0 vddh vddh pch_hold sky130_fd_sc_hd__buf_1
xdiso   0 0 0 vddh vddh iso     sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Wire and gate loads
* ----------------------------------------------------------------------------

* The bitline, wordline, PCHB and SAE wires are the largest of each in the
* extraction of the drawn core.
cw_bl0   bl0     0  7.0f
cw_blb0  blb0    0  7.0f
cw_bl1   bl1     0  7.0f
cw_blb1  blb1    0  7.0f
cw_pchb  pchb    0  19.1f
cw_sae   sae     0  47.7f
cw_wlen  wlen    0  4.0f
cw_wl15  wl15    0  22.6f
cw_dout0 dout0_h 0  10.0f

* rest of the row (0.76 fF a cell) and seven more sense amplifiers (6 fF
* each), both measured at tt
cl_wl15  wl15    0  11.4f
cl_sae   sae     0  42f

* ----------------------------------------------------------------------------
* Read
* ----------------------------------------------------------------------------

.csparam half = {vdd / 2}

.control
save sae sbl0 sblb0 q0
tran 20p 10n
* processor time of the run, for the run-time table of the design review
rusage time

meas tran sbl_sae  find v(sbl0)  when v(sae)=$&half rise=1
meas tran sblb_sae find v(sblb0) when v(sae)=$&half rise=1
meas tran q_end    find v(q0)    at=10n

* row 15 holds 0, so SBL falls and Q0 must read low
let split_mv = 1000 * (sblb_sae - sbl_sae)
let read_errors = 0
if q_end > half
  let read_errors = 1
end
echo "split_mv = $&split_mv"
echo "read_errors = $&read_errors"
.endc

.end
