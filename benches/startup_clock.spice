* ----------------------------------------------------------------------------
* startup_clock.spice  gated bench clock of the start-up bench
* ----------------------------------------------------------------------------

* The clock of benches/clock.spice, with the same edges through the same
* driver, but held at 0 while a supply is absent and while only time passes,
* so that those cycles take the largest step instead of a burst of timepoints
* at every edge. It runs from each release, whose cycle has its first rising
* edge, to the rising edge of the read after it, so PD changes only while CLK
* is low. The runs, cycle_clock_first and cycle_clock_second with their
* numbers of rising edges, come from the stimulus file (startup_schedule in
* dahram/patterns.py). The two pulse trains are in series; each is 0 V
* outside its run and sets no breakpoint after its last pulse.
vs_clk   s_clk   s_clk_2 pulse(0 {vl} {(cycle_clock_first+0.5)*tclk} 1n 1n {tclk/2-1n} {tclk}
+                                {cycle_clock_first_edges})
vs_clk_2 s_clk_2 0       pulse(0 {vl} {(cycle_clock_second+0.5)*tclk} 1n 1n {tclk/2-1n} {tclk}
+                                {cycle_clock_second_edges})
