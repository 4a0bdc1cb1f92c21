# OpenSTA 3.1: the timing arcs from one instance pin to another, and the path through them
# for each edge at the first, with the side inputs held by the netlist's constants (1'b0, 1'b1)
# or by set_case_analysis. An arc whose `when` is false there, or a default arc beside a `when`
# arc that is true there, is printed as disabled.
# Called as: sta -no_init -exit decks/when_arcs.tcl
# with CALEF_LIB (the Liberty), CALEF_VERILOG (a structural netlist), CALEF_TOP (its module),
# CALEF_FROM and CALEF_TO (instance pins, u1/S and u1/Y), CALEF_CASE (port=value pairs held
# constant, space separated, may be empty), CALEF_LOAD (the load on every output, in the
# Liberty's capacitive_load_unit) and CALEF_SLEW (the transition at every input, in its
# time_unit) in the environment.
foreach name {CALEF_LIB CALEF_VERILOG CALEF_TOP CALEF_FROM CALEF_TO CALEF_CASE CALEF_LOAD CALEF_SLEW} {
  if {![info exists ::env($name)]} {
    puts "Error: when_arcs.tcl: $name is not set"
    exit 1
  }
}
set held {}
foreach pair $::env(CALEF_CASE) {
  lassign [split $pair =] port value
  if {$value ni {0 1}} {
    puts "Error: when_arcs.tcl: CALEF_CASE holds '$pair', not port=0 or port=1"
    exit 1
  }
  lappend held $port $value
}

read_liberty $::env(CALEF_LIB)
read_verilog $::env(CALEF_VERILOG)
link_design $::env(CALEF_TOP)
set_load $::env(CALEF_LOAD) [all_outputs]
set_input_transition $::env(CALEF_SLEW) [all_inputs]

# side inputs
foreach {port value} $held {
  set_case_analysis $value [get_ports $port]
}

# one row an arc
foreach edge [get_timing_edges -from $::env(CALEF_FROM) -to $::env(CALEF_TO)] {
  set state enabled
  if {[$edge is_disabled_constant] || [$edge is_disabled_cond_default]} {
    set state disabled
  }
  puts "arc: $::env(CALEF_FROM) $::env(CALEF_TO) [get_property $edge sense] when {[$edge cond]} $state"
}

# paths through the pin
foreach edge {rise fall} {
  puts "path: $edge at $::env(CALEF_FROM)"
  report_checks -unconstrained -${edge}_through $::env(CALEF_FROM) -through $::env(CALEF_TO) \
    -fields {slew} -digits 6
}
