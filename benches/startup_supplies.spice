* ----------------------------------------------------------------------------
* startup_supplies.spice  supply ramps of the start-up bench
* ----------------------------------------------------------------------------

* In cycles, as in the start-up sequence: VDDL up at 200, both down at 240,
* VDDL up at 260, VDDH up at 270. The bench's own VDDL follows the macro's,
* since the core that drives the pins has no supply either.
.param ramp={5*tclk}

vvddh  vddh   0 pwl(0 {vdd} {240*tclk} {vdd} {240*tclk+ramp} 0
+                   {270*tclk} 0 {270*tclk+ramp} {vdd})
vvddl  vddl   0 pwl(0 0 {200*tclk} 0 {200*tclk+ramp} {vl} {240*tclk} {vl} {240*tclk+ramp} 0
+                   {260*tclk} 0 {260*tclk+ramp} {vl})
vbench vbench 0 pwl(0 0 {200*tclk} 0 {200*tclk+ramp} {vl} {240*tclk} {vl} {240*tclk+ramp} 0
+                   {260*tclk} 0 {260*tclk+ramp} {vl})
