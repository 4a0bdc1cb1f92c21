set cell $::env(CALEF_CELL)
set out $::env(CALEF_OUT)
drc off
addpath $::env(CALEF_MAG)
load $cell
select top cell
extract path $out
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
# magic writes the capacitor cards in heap-address order, which changes from run to run;
# calef.netlists sorts them afterwards
ext2spice -p $out -o $out/$cell.spice
# the cell boundary in microns, for its area
set bb [property FIXED_BBOX]
set s [cif scale out]
set f [open $out/$cell.bbox w]
puts $f [lmap v $bb {expr {$v * $s}}]
close $f
quit -noprompt
