foreach name {CALEF_LIB CALEF_VERILOG CALEF_TOP CALEF_SLEW CALEF_FANOUTS CALEF_OUT} {
  if {![info exists ::env($name)]} {
    puts "Error: path.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(CALEF_LIB)
read_verilog $::env(CALEF_VERILOG)
link_design $::env(CALEF_TOP)

# each bench input takes the ramp of the fan-out deck: its transition in library units
set_input_transition $::env(CALEF_SLEW) [all_inputs]
# OpenSTA 3.1.0 here crashed on the properties of a design not yet timed; time it first
report_checks -unconstrained -format end > /dev/null

foreach n $::env(CALEF_FANOUTS) {
  foreach edge {rise fall} {
    puts "path: fo$n $edge"
    report_checks -unconstrained -${edge}_from [get_ports a$n] -through [get_pins dut$n/$::env(CALEF_OUT)] \
      -fields {slew input_pin} -digits 6
  }
}
