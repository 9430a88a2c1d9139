dahram startup bench
* ----------------------------------------------------------------------------
* startup.sp  both supply orders and a lost VDDL
* ----------------------------------------------------------------------------

.include spice/dahram.spice
.include spice/ls_bank.spice
.include spice/control.spice
.include spice/decoder.spice
.include spice/array.spice
.include spice/column.spice
.include spice/core.spice
.include spice/wires.spice
.include build/seq/dahram_seq.spice
.include benches/bench_cells.spice
.include benches/startup_clock.spice
.include benches/harness.spice
.include benches/bypass.spice
.include benches/startup_supplies.spice
.include tests/cases/startup_stim.spice

* sequencer flops start in RUN, so only the PD shifter's fail-safe output can
* reset them. The periphery starts collapsed, as the header has had no time to
* charge it; with VDDP at VDDH the operating point took 1,808 Newton
* iterations of gmin stepping at tt (about 50 s) against 170.
.ic v(xdut.hdr_on)={vdd} v(xdut.ready_h)={vdd} v(xdut.vddp)=0

.csparam tmax={tclk/10}
.csparam vfull={vdd}
.csparam tfailsafe={t_vddh_on}

.control
set wr_singlescale
set wr_vecnames
save clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.hdr_on xdut.iso vddh xdut.pd_h
tran 0.5n $&tstop 0 $&tmax
* processor time and steps of the run, for the run-time table of the design review
rusage time trantime traniter tranpoints accept rejected

* array against its preload before VDDH is first cut
source benches/preload.ctl

* fail-safe PD_H against VDDH as it ramps from 0 V with VDDL absent, from the
* start of that ramp, since PD_H also rises in the first picoseconds of the run
let settled = 0.9 * vfull
meas tran failsafe trig v(vddh) val=$&settled td=$&tfailsafe rise=1 targ v(xdut.pd_h) val=$&settled td=$&tfailsafe rise=1
let failsafe_ns = failsafe * 1e9
echo failsafe_ns = $&failsafe_ns
let hdr_on = v(xdut.hdr_on)
let iso = v(xdut.iso)
wrdata startup.dat clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 hdr_on iso
.endc

.end
