* ----------------------------------------------------------------------------
* model_supplies.spice  VDDL steps of the model bench read
* ----------------------------------------------------------------------------

* Step cycles and levels come from the stimulus file, whose pin levels and
* clock follow the same steps. The bench's own VDDL follows the macro's, so
* every pin driver swings rail to rail of the VDDL in force.
.param t_step1={cycle_step1*tclk} t_ramp1={cycle_ramp1*tclk}
.param t_step2={cycle_step2*tclk} t_ramp2={cycle_ramp2*tclk}

vvddh  vddh   0 {vdd}
vvddl  vddl   0 pwl(0 {vl_0} {t_step1} {vl_0} {t_step1+t_ramp1} {vl_1}
+                   {t_step2} {vl_1} {t_step2+t_ramp2} {vl_2})
vbench vbench 0 pwl(0 {vl_0} {t_step1} {vl_0} {t_step1+t_ramp1} {vl_1}
+                   {t_step2} {vl_1} {t_step2+t_ramp2} {vl_2})
