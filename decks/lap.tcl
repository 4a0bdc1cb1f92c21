foreach name {CALEF_LIB CALEF_VERILOG CALEF_TOP CALEF_SPEF CALEF_SDF_IN CALEF_SDF_OUT CALEF_STAGE CALEF_END
              CALEF_SLEW_RISE CALEF_SLEW_FALL CALEF_PASSES CALEF_SETTLE_PCT} {
  if {![info exists ::env($name)]} {
    puts "Error: lap.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(CALEF_LIB)
read_verilog $::env(CALEF_VERILOG)
link_design $::env(CALEF_TOP)
if {$::env(CALEF_SPEF) ne ""} {
  read_spef $::env(CALEF_SPEF)
}
if {$::env(CALEF_SDF_IN) ne ""} {
  read_sdf $::env(CALEF_SDF_IN)
}

set in [get_ports in]
set end [get_pins $::env(CALEF_END)]
set rise $::env(CALEF_SLEW_RISE)
set fall $::env(CALEF_SLEW_FALL)

# slew loop: the input takes the lap's own output transition of each edge
for {set pass 0} {$pass <= $::env(CALEF_PASSES)} {incr pass} {
  set_input_transition -rise $rise $in
  set_input_transition -fall $fall $in
  # read after a report: OpenSTA 3.1.0 here crashed on the arrival and slew properties of a
  # design not yet timed
  report_checks -unconstrained -format end > /dev/null
  set out_rise [get_property $end slew_max_rise]
  set out_fall [get_property $end slew_max_fall]
  puts [format "pass %d: in rise %.6f fall %.6f; end rise %.6f fall %.6f" $pass $rise $fall $out_rise $out_fall]
  set moved [expr {max(abs($out_rise - $rise) / $rise, abs($out_fall - $fall) / $fall) * 100}]
  if {$moved < $::env(CALEF_SETTLE_PCT)} {
    break
  }
  set rise $out_rise
  set fall $out_fall
}

# the lap for each starting edge
foreach edge {rise fall} {
  puts "lap: $edge"
  report_checks -unconstrained -${edge}_from $in -through $end -fields {slew input_pin} -digits 6
}

if {$::env(CALEF_SDF_OUT) ne ""} {
  write_sdf -digits 6 -no_timestamp -no_version $::env(CALEF_SDF_OUT)
}
