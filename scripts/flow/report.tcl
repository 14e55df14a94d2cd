# one corner a session, so that no clock latency mixes corners
read_liberty $::env(VETSAR_LIB)
read_db $::env(VETSAR_ODB)
set ::clock_tree_built 1
read_sdc $::env(VETSAR_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(VETSAR_RCX)

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_check_types -max_slew -max_capacitance -violators
puts "slew_violations [sta::max_slew_violation_count]"
puts "capacitance_violations [sta::max_capacitance_violation_count]"

# worst_slack_cmd answers in seconds
puts [format "setup_slack %.6f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack %.6f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
