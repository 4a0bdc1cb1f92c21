* CALEF fan-out bench: ${cell} pin ${related_pin}, ${timing_sense}, side state {${when}}, ${kind} netlist, FO ${fanouts}
* bench FOn: ramp -> shaping stage (the same cell at FOn) -> d -> cell under test -> y -> n loads.
* the loads hang on q, behind a 0 V source whose current gives the charge they draw.
* every instance is written out because ngspice 45 takes m on a subcircuit instance as a
* parameter. the pulse rises at ${t0} and falls at tfall, so one tran gives both edges.
${header}
.include ${netlist}
.param slew=${slew0} tfall=${tfall0}
vdd vdd 0 ${vdd}
${sides}
vin a 0 pwl(0 ${v0} ${t0} ${v0} '${t0}+slew*${ramp_first}' ${v1} tfall ${v1} 'tfall+slew*${ramp_second}' ${v0})
${benches}
* an edge has finished once every bench's input and output are within the settled share of
* their rails: the worst distance then falls below it for the second time.
bsettle unsettled 0 v='${worst}'
.measure tran settle_first when v(unsettled)=${v_settle} fall=1
.measure tran settle when v(unsettled)=${v_settle} fall=2
${control}
.end
