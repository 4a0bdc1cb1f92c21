* CALEF fan-out bench: ${cell} pin ${related_pin}, side state {${when}}, ${kind} netlist, FO ${fanouts}
* Each bench FOn: an ideal ramp of the grid's middle slew drives a shaping stage, the same cell
* at the same fan-out (the cell under test and n-1 dummies, each dummy loaded by one copy);
* the cell under test drives n copies on the same pin, each loaded by one copy. Every instance
* is written out (ngspice 45 takes m on a subcircuit instance as a parameter). One pulse,
* rising at ${t0} and falling at tfall, gives both edges of every bench.
${header}
.include ${netlist}
.param slew=${slew0} tfall=${tfall0}
vdd vdd 0 ${vdd}
${sides}
vin a 0 pwl(0 ${v0} ${t0} ${v0} '${t0}+slew*${ramp_first}' ${v1} tfall ${v1} 'tfall+slew*${ramp_second}' ${v0})
${benches}
* An edge has finished once every bench's input and output are within the settled share of
* the rail of their half of the window: the worst distance falls below it twice.
bsettle unsettled 0 v='${worst}'
.measure tran settle when v(unsettled)=${v_settle} fall=2
${control}
.end
