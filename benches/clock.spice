* ----------------------------------------------------------------------------
* clock.spice  free-running bench clock
* ----------------------------------------------------------------------------

vs_clk s_clk 0 pulse(0 {vl} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
