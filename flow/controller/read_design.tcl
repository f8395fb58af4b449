# the routed controller with its wiring and constraints
read_liberty $::env(CONTROLLER_LIBERTY)
read_verilog $::env(CONTROLLER_NETLIST)
link_design dll_controller
read_spef $::env(CONTROLLER_SPEF)
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)

# set_load after read_spef is timed wrongly until the spef is read again
read_spef $::env(CONTROLLER_SPEF)
