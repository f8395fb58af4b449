# power at typical, from a steady-lock simulation or at an assumed activity
source [file join [file dirname [info script]] read_design.tcl]

if {[info exists ::env(CONTROLLER_VCD)]} {
  read_vcd -scope controller_activity/dut $::env(CONTROLLER_VCD)
  report_activity_annotation
} else {
  set_power_activity -input_ports [get_ports {early late harmonic}] -activity 0.1
  set_power_activity -input_ports [get_ports {en rst_n}] -activity 0.0 -duty 1.0
}
report_power -digits 6

# activity source of every register clock pin
foreach pin [sta::all_registers -clock_pins] {
  lassign [get_property $pin activity] density duty origin
  set cell [get_property [get_cells -of_objects $pin] ref_name]
  puts "clock_pin [get_full_name $pin] $cell $origin $density"
}
