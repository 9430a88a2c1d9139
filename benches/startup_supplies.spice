* ----------------------------------------------------------------------------
* startup_supplies.spice  supply ramps of the start-up bench
* ----------------------------------------------------------------------------

* Event cycles come from the stimulus file. The bench's own VDDL follows the
* macro's, since the core that drives the pins has no supply either.
.param ramp={cycle_ramp*tclk}
.param t_vddh_off={cycle_vddh_off*tclk} t_vddh_on={cycle_vddh_on*tclk}
.param t_vddl_on={cycle_vddl_on*tclk} t_off={cycle_supplies_off*tclk}
.param t_vddl_again={cycle_vddl_again*tclk} t_vddh_again={cycle_vddh_again*tclk}

vvddh  vddh   0 pwl(0 {vdd} {t_vddh_off} {vdd} {t_vddh_off+ramp} 0
+                   {t_vddh_on} 0 {t_vddh_on+ramp} {vdd} {t_off} {vdd} {t_off+ramp} 0
+                   {t_vddh_again} 0 {t_vddh_again+ramp} {vdd})
vvddl  vddl   0 pwl(0 0 {t_vddl_on} 0 {t_vddl_on+ramp} {vl} {t_off} {vl} {t_off+ramp} 0
+                   {t_vddl_again} 0 {t_vddl_again+ramp} {vl})
vbench vbench 0 pwl(0 0 {t_vddl_on} 0 {t_vddl_on+ramp} {vl} {t_off} {vl} {t_off+ramp} 0
+                   {t_vddl_again} 0 {t_vddl_again+ramp} {vl})
