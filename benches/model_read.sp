dahram model bench read
* ----------------------------------------------------------------------------
* model_read.sp  whole-macro reads at stepped VDDL for the model bench
* ----------------------------------------------------------------------------

* The model bench runs this body after the sign-off header and the cells'
* netlist, which holds the drawn bank, so spice/ls_bank.spice is left out.
* The clock comes from the stimulus file rather than benches/clock.spice,
* because its amplitude follows the VDDL steps.

.include spice/dahram.spice
.include spice/control.spice
.include spice/decoder.spice
.include spice/array.spice
.include spice/column.spice
.include spice/core.spice
.include spice/wires.spice
.include build/seq/dahram_seq.spice
.include benches/bench_cells.spice
.include benches/model_supplies.spice
.include benches/harness.spice
.include benches/bypass.spice
.include tests/cases/model_stim.spice

.csparam tmax={tclk/20}

.control
set wr_singlescale
set wr_vecnames
save clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n $&tstop 0 $&tmax
rusage time trantime traniter tranpoints accept rejected

* array against its preload before the first access
source benches/preload.ctl
wrdata model_read.dat clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc

.end
