dahram power bench
* ----------------------------------------------------------------------------
* power.sp  average power of random reads and writes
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
.include benches/bypass.spice
.include tests/cases/power_stim.spice

.csparam tmax={tclk/20}
.csparam tfrom={2*tclk}
.csparam vddh_volts={vdd}
.csparam vddl_volts={min(vddl, vdd)}

.control
set wr_singlescale
set wr_vecnames
save clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 i(vvddh) i(vvddl)
tran 0.5n $&tstop 0 $&tmax
* processor time and steps of the run, for the run-time table of the design review
rusage time trantime traniter tranpoints accept rejected

* array against its preload before the first access
source benches/preload.ctl

* both supplies, from the first access on
meas tran vddh_a avg i(vvddh) from=$&tfrom to=$&tstop
meas tran vddl_a avg i(vvddl) from=$&tfrom to=$&tstop
let total_uw = -(vddh_volts * vddh_a + vddl_volts * vddl_a) * 1e6
echo "total_uw = $&total_uw"

* supply power of each timepoint, for the spread of the cycles' averages
let supply_uw = -(vddh_volts * i(vvddh) + vddl_volts * i(vvddl)) * 1e6
wrdata power.dat clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 supply_uw
.endc

.end
