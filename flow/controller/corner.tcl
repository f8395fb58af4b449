# one library corner at a time, as sign-off times it
read_liberty $::env(CONTROLLER_LIBERTY)
read_verilog $::env(CONTROLLER_NETLIST)
link_design dll_controller
read_spef $::env(CONTROLLER_SPEF)
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)

# set_load after read_spef is timed wrongly until the spef is read again
read_spef $::env(CONTROLLER_SPEF)

# timing
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
