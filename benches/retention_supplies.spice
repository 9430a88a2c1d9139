* ----------------------------------------------------------------------------
* retention_supplies.spice  supply ramps to the retention level
* ----------------------------------------------------------------------------

* VRET, the lowest VDDH of the retention at VRET (dahram datasheet, section 10)
.param vret=0.7

* 1 switches VDDL off through the retention, outside CI
.param vddl_off=0

* Event cycles come from the stimulus file. VDDL, and the bench's own VDDL
* with it, drops to VRET where it was above, so it never exceeds VDDH.
.param vlret={vddl_off ? 0 : min(vl, vret)}
.param ret_ramp={cycle_ret_ramp*tclk}
.param t_ret_down={cycle_ret_down*tclk} t_ret_up={cycle_ret_up*tclk}

vvddh  vddh   0 pwl(0 {vdd} {t_ret_down} {vdd} {t_ret_down+ret_ramp} {vret}
+                   {t_ret_up} {vret} {t_ret_up+ret_ramp} {vdd})
vvddl  vddl   0 pwl(0 {vl} {t_ret_down} {vl} {t_ret_down+ret_ramp} {vlret}
+                   {t_ret_up} {vlret} {t_ret_up+ret_ramp} {vl})
vbench vbench 0 pwl(0 {vl} {t_ret_down} {vl} {t_ret_down+ret_ramp} {vlret}
+                   {t_ret_up} {vlret} {t_ret_up+ret_ramp} {vl})
