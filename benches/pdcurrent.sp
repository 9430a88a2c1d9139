dahram pdcurrent bench
* ----------------------------------------------------------------------------
* pdcurrent.sp  supply current in power-down with inputs toggling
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
.include tests/cases/pdcurrent_stim.spice

.csparam tmax={tclk/20}
.csparam tfrom={10*tclk}

.control
set wr_singlescale
set wr_vecnames
save clk i(vvddh) i(vvddl)
tran 0.5n $&tstop 0 $&tmax
* processor time and steps of the run, for the run-time table of the design review
rusage time trantime traniter tranpoints accept rejected

* array against its preload before the first access
source benches/preload.ctl

* averaged once the periphery has settled
meas tran vddh_a avg i(vvddh) from=$&tfrom to=$&tstop
meas tran vddl_a avg i(vvddl) from=$&tfrom to=$&tstop
let vddl_ua  = -vddl_a * 1e6
let total_ua = -(vddh_a + vddl_a) * 1e6
echo "total_ua = $&total_ua"
echo "vddl_ua = $&vddl_ua"
.endc

.end
