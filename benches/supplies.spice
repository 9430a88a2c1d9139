* ----------------------------------------------------------------------------
* supplies.spice  steady supplies of the macro and the bench
* ----------------------------------------------------------------------------

vvddh  vddh   0 {vdd}
vvddl  vddl   0 {vl}
vbench vbench 0 {vl}
