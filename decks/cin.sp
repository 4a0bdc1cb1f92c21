* CALEF input capacitance bench: ${cell} pin ${related_pin} ${in_edge}, side state {${when}}, ${kind} netlist
* Cin = charge drawn through the pin over the input ramp / VDD; a ramp of the grid's middle slew;
* the output loaded by one copy of the cell on the same pin.
${header}
.include ${netlist}
.param slew=${slew0}
vdd vdd 0 ${vdd}
${sides}
vin in 0 pwl(0 ${v0} ${t0} ${v0} '${t0}+slew*${ramp_per_slew}' ${v1})
xdut ${ports} ${subckt}
xload ${load_ports} ${subckt}
* the pin's charge from rest to the end of the ramp, and from rest to rest
.measure tran charge integ i(vin) from=0 to=${ramp_end}
.measure tran charge_rest integ i(vin)
.measure tran settle when v(out)=${v_settle} ${out_cross}=1
${control}
.end
