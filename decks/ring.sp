* CALEF ring: ${stages} stages of ${cell} on pin ${pin}, side state {${when}}, FO${fanout}, ${wire}
* stage k drives its wire from o<k> to n<k+1>, the next stage and ${dummies} dummy copies at the far
* end; the dummies' outputs are open and every side pin is tied to a rail.
* the ring starts from alternate levels on the stage inputs, set by .ic for the operating point.
${header}
.include ${netlist}
vdd vdd 0 ${vdd}
${body}
.ic ${ic}
* crossings of stage 1's input (n0) and stage 2's input (n1)
${measures}
${control}
.end
