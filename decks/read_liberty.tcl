# OpenSTA 3.1: read a Liberty and time a small netlist on it, so that any warning of the
# Liberty reader, the linker or the delay calculator is printed.
# Called as: sta -no_init -exit decks/read_liberty.tcl
# with CALEF_LIB (the Liberty), CALEF_VERILOG (a structural netlist) and CALEF_TOP (its module)
# in the environment.
foreach name {CALEF_LIB CALEF_VERILOG CALEF_TOP} {
  if {![info exists ::env($name)]} {
    puts "Error: read_liberty.tcl: $name is not set"
    exit 1
  }
}
read_liberty $::env(CALEF_LIB)
read_verilog $::env(CALEF_VERILOG)
link_design $::env(CALEF_TOP)
puts "read: [llength [get_lib_cells */*]] cells in $::env(CALEF_LIB)"

# the longest path to each output
report_checks -unconstrained -group_path_count 100 -endpoint_path_count 1 -digits 4
