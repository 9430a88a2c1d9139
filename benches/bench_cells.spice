* ----------------------------------------------------------------------------
* bench_cells.spice  pin drivers and loads of the benches
* ----------------------------------------------------------------------------

* Built like the macro's VDDL-side gates, so a pin sees a real VDDL edge and
* source impedance.
.subckt bench_driver IN OUT VDD VSS
xp1 mid IN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* next VDDL gate plus 10 fF of wire
.subckt bench_load IN VDD VSS
xp1 out IN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 out IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw  IN  VSS 10f
.ends
