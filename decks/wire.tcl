# one lone straight wire a cell: drawn, DRC-checked and extracted with lumped resistance
set out $::env(CALEF_OUT)
drc style drc(full)
foreach {name layer width length} $::env(CALEF_WIRES) {
    load $name -force
    box 0 0 ${length}um ${width}um
    paint $layer
    box 0 0 ${width}um ${width}um
    label a c $layer
    port make

    select top cell
    drc check
    drc catchup
    set f [open $out/$name.drc w]
    puts $f [drc list count total]
    close $f

    extract path $out
    extract do resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p $out -o $out/$name.spice
}
quit -noprompt
