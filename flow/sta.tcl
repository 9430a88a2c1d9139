# ----------------------------------------------------------------------------
# sta.tcl  worst slacks of the routed sequencer at one corner
# ----------------------------------------------------------------------------

puts "corner $::env(SEQ_CORNER)"

read_liberty $::env(SEQ_LIBERTY)
read_db      $::env(SEQ_ODB)
read_sdc     $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX)

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

# A port or register left unconstrained would drop out of the worst slack.
if {![check_setup -verbose]} {
    puts "check_setup failed"
    exit 1
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 4 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 4 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
