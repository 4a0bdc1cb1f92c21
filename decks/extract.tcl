# Magic 8.3: C-only extraction of one kit cell from its .mag (architecture, Section 5).
# Called as: magic -dnull -noconsole -rcfile $MAGICRC decks/extract.tcl
# with CALEF_CELL (full cell name), CALEF_MAG (the kit's mag folder) and CALEF_OUT (output folder)
# in the environment. Writes OUT/CELL.spice (flat, no resistance, cthresh 0) and OUT/CELL.bbox.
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
ext2spice -p $out -o $out/$cell.spice
# The cell's boundary in microns, for its area.
set bb [property FIXED_BBOX]
set s [cif scale out]
set f [open $out/$cell.bbox w]
puts $f [lmap v $bb {expr {$v * $s}}]
close $f
quit -noprompt
