dahram demonstration bench
* ----------------------------------------------------------------------------
* demo.sp  four words written and read at the typical corner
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
.include tests/cases/demo_stim.spice

* The array is not preloaded, since every word read is written first.
.csparam tmax={tclk/20}
.csparam tclk={tclk}

.control
set wr_singlescale
set wr_vecnames
save clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0

* The run stops at every cycle's end to print a progress line, which the
* demonstration follows in the log, since signoff turns ngspice's own off.
let cycles = floor(tstop / tclk)
let cycle = 1
let next = tclk
stop when time > $&next
tran 0.5n $&tstop 0 $&tmax
while cycle < cycles
  echo demo cycle $&cycle of $&cycles
  delete all
  let cycle = cycle + 1
  if cycle < cycles
    let next = cycle * tclk
    stop when time > $&next
  end
  resume
end
echo demo cycle $&cycle of $&cycles

* processor time, which the demonstration prints at its end
rusage time
wrdata demo.dat clk ready dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc

.end
