* CALEF wire bench: ${cell} pin ${pin}, side state {${when}}, extracted netlist, ${wire}
* a ramp of one slew of the kit grid (20 to 80 %) drives the cell, whose output drives the wire; its far end
* drives a copy of the cell on the same pin, loaded by one more copy as in the fan-out bench.
* the pulse rises at ${t0} and falls at tfall, so one tran gives both edges.
${header}
.include ${netlist}
.param slew=${slew0} tfall=${tfall0}
vdd vdd 0 ${vdd}
${sides}
vin in 0 pwl(0 0 ${t0} 0 '${t0}+slew*${ramp_rise}' ${vdd} tfall ${vdd} 'tfall+slew*${ramp_fall}' 0)
xdriver ${driver_ports} ${subckt}
${ladder}
xreceiver ${receiver_ports} ${subckt}
xload ${load_ports} ${subckt}
* from the input's threshold to the far end's
.measure tran tphl trig v(in) val=${vin_rise} rise=1 targ v(far) val=${vout_fall} fall=1
.measure tran tplh trig v(in) val=${vin_fall} fall=1 targ v(far) val=${vout_rise} rise=1
* an edge has finished once the far end and the receiver's output are within the settled share
* of their rails: the worst distance then falls below it for the second time.
bsettle unsettled 0 v='time < tfall ? max(abs(v(far)), abs(v(rout)-${vdd})) : max(abs(v(far)-${vdd}), abs(v(rout)))'
.measure tran settle_first when v(unsettled)=${v_settle} fall=1
.measure tran settle when v(unsettled)=${v_settle} fall=2
${control}
.end
