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
.include spice/wires.spice
.include build/seq/dahram_seq.spice
.include benches/bench_cells.spice
.include benches/harness.spice
.include benches/startup_supplies.spice
.include tests/cases/startup_stim.spice

* sequencer flops start in RUN, so only the PD shifter's fail-safe output can reset them
.ic v(xdut.hdr_on)={vdd} v(xdut.ready_h)={vdd}

.csparam tmax={tclk/10}
.csparam vfull={vdd}

.control
set wr_singlescale
set wr_vecnames
save clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.hdr_on xdut.iso vddh xdut.pd_h
tran 0.5n $&tstop 0 $&tmax
* processor time of the run, for the run-time table of the design review
rusage time

* fail-safe PD_H against VDDH as it ramps from 0 V with VDDL absent
let settled = 0.9 * vfull
meas tran failsafe trig v(vddh) val=$&settled rise=1 targ v(xdut.pd_h) val=$&settled rise=1
let failsafe_ns = failsafe * 1e9
echo failsafe_ns = $&failsafe_ns
let hdr_on = v(xdut.hdr_on)
let iso = v(xdut.iso)
wrdata startup.dat clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 hdr_on iso
.endc

.end
