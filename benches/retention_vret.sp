dahram retention bench at VRET
* ----------------------------------------------------------------------------
* retention_vret.sp  wake, power-down and retention at VRET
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
.include benches/clock.spice
.include benches/harness.spice
.include benches/bypass.spice
.include benches/retention_supplies.spice
.include tests/cases/retention_vret_stim.spice

* periphery collapsed at the start
.ic v(xdut.vddp)=0

.csparam tmax={tclk/20}

.control
set wr_singlescale
set wr_vecnames
save clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xdut.xcore.xarray_xr{$row}c{$col}_q xdut.xcore.xarray_xr{$row}c{$col}_qb
  end
end
tran 0.5n $&tstop 0 $&tmax
* processor time and steps of the run, for the run-time table of the design review
rusage time trantime traniter tranpoints accept rejected

* array against its preload before the first access
source benches/preload.ctl
wrdata retention_vret.dat clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0

* storage nodes at the end
let cells_index = length(time) - 1
set cells_file = cells.dat
source benches/cells.ctl
.endc

.end
