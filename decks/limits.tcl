# OpenSTA 3.1: a design's use of a Liberty past its characterised range (review R3).
# Called as: sta -no_init -exit decks/limits.tcl
# with CALEF_LIB (the Liberty), CALEF_VERILOG (a structural netlist), CALEF_TOP (its module),
# CALEF_LOAD (the load on every output, in the Liberty's capacitive_load_unit) and
# CALEF_SLEW (the transition at every input, in its time_unit) in the environment.
# Prints the max_transition and max_capacitance violators, one row a pin.
foreach name {CALEF_LIB CALEF_VERILOG CALEF_TOP CALEF_LOAD CALEF_SLEW} {
  if {![info exists ::env($name)]} {
    puts "Error: limits.tcl: $name is not set"
    exit 1
  }
}
read_liberty $::env(CALEF_LIB)
read_verilog $::env(CALEF_VERILOG)
link_design $::env(CALEF_TOP)
set_load $::env(CALEF_LOAD) [all_outputs]
set_input_transition $::env(CALEF_SLEW) [all_inputs]
puts "limits: $::env(CALEF_TOP), load $::env(CALEF_LOAD) on every output, input transition $::env(CALEF_SLEW) at every input"
report_check_types -max_slew -max_capacitance -violators -digits 4
