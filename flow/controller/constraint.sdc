current_design dll_controller

set period 1.920
create_clock -name clk_ctl -period $period [get_ports clk_ctl]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# ports
set inputs [get_ports {en rst_n early late harmonic}]
set outputs [get_ports {preset arm lock}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Every port faces a transistor block inside the macro on the same clock, so
# the budgets count from the mean clock arrival at the registers. Each side
# takes 20 % of the period (sampler clock to output, or setup of the loads,
# with the wiring between), and a minimum of 0 keeps hold timed at the ports.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ctl]
set_input_delay {*}$outside -max [expr {0.20 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.20 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
