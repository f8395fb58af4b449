# one library corner at a time, as sign-off times it
source [file join [file dirname [info script]] read_design.tcl]

# timing
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
