dahram wake bench
* ----------------------------------------------------------------------------
* wake.sp  wake from a collapsed periphery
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
.include benches/supplies.spice
.include benches/clock.spice
.include benches/harness.spice
.include tests/cases/wake_stim.spice

* periphery collapsed at the start
.ic v(xdut.vddp)=0

.csparam tmax={tclk/20}

.control
set wr_singlescale
set wr_vecnames
save clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n $&tstop 0 $&tmax
* processor time and steps of the run, for the run-time table of the design review
rusage time trantime traniter tranpoints accept rejected

* array against its preload before the first access
source benches/preload.ctl
wrdata wake.dat clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc

.end
