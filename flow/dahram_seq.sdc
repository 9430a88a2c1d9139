# ----------------------------------------------------------------------------
# dahram_seq.sdc  timing constraints of the power-down sequencer
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# Port delays count from CLK_H at the clk port, where the shifters' timing is
# known, so the tree's own latency is charged against them.
create_clock -name clk -period 100 [get_ports clk]

# The bank's up-shifters delay a rising edge by up to 0.9 ns more than a
# falling one (5.45 ns against 4.59 ns at ss_cold, VDDL 0.8 V), so 2 ns is
# taken off each half period for the paths between opposite edges.
set_clock_uncertainty -setup 2.0 -rise_from [get_clocks clk] -fall_to [get_clocks clk]
set_clock_uncertainty -setup 2.0 -fall_from [get_clocks clk] -rise_to [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# Both up-shifters end in a 2.0 um hvt PMOS over a 1.0 um NMOS, weaker than
# inv_2, so inv_1 is taken.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {clk pd}]

# wiring and gates outside the block, in pF
set_load 0.018 [get_ports clk]       ;# 15 fF of wire, the control's clock buffer
set_load 0.006 [get_ports pd]        ;# 6 fF of wire
set_load 0.010 [get_ports hdr_on]    ;# the header's gate buffer and its wire
set_load 0.070 [get_ports iso]       ;# 8 isolation gates, 16 wordline clamps, a NOR, 15 fF of wire
set_load 0.025 [get_ports pch_hold]  ;# 8 output latch clears, a NOR and their wire
set_load 0.006 [get_ports ready]     ;# the READY down-shifter

# ----------------------------------------------------------------------------
# Input delays
# ----------------------------------------------------------------------------

# PD is released at a falling edge of CLK, and either up-shifter may lag the
# other by up to the 15 ns limit of a shifter's delay.
set_input_delay -clock clk -clock_fall -max  15 [get_ports pd]
set_input_delay -clock clk -clock_fall -min -15 [get_ports pd]

# ----------------------------------------------------------------------------
# Output delays
# ----------------------------------------------------------------------------

# hdr_on: the header and VDDP's recovery take 45 ns of the high phase before
# iso lets go at the falling edge.
set_output_delay -clock clk -clock_fall -max 45 [get_ports hdr_on]
set_output_delay -clock clk -clock_fall -min 0  [get_ports hdr_on]

# iso, pch_hold: the wordline clamps, WLEN gate and sense amplifier clear must
# settle 10 ns before the next rising edge, when a wordline may rise.
set_output_delay -clock clk -max 10 [get_ports {iso pch_hold}]
set_output_delay -clock clk -min 0  [get_ports {iso pch_hold}]

# ready: the down-shifter and the READY pin's load take up to 15 ns before the
# rising edge at which an access may start.
set_output_delay -clock clk -max 15 [get_ports ready]
set_output_delay -clock clk -min 0  [get_ports ready]

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------

# Hold is not checked from pd to the falling edge it is released at. run's
# reset may let go on either side of that edge while its D input (hdr_on) is
# still 0, so run stays 0 either way. The path from pd to hdr_on through the
# reset only clears the header, which samples nothing.
set_false_path -hold -from [get_ports pd] -fall_to [get_clocks clk]
