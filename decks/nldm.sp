* CALEF NLDM bench: ${cell} ${related_pin} ${in_edge} -> ${pin} ${out_edge}, side state {${when}}, ${kind} netlist
* Input: a straight ramp rail to rail lasting slew x derate / (upper - lower slew threshold),
* so the table index is the threshold-to-threshold time. Load: a capacitor of cload.
${header}
.include ${netlist}
.param slew=${slew0} cload=${cload0}
vdd vdd 0 ${vdd}
${sides}
vin in 0 pwl(0 ${v0} ${t0} ${v0} '${t0}+slew*${ramp_per_slew}' ${v1})
xdut ${ports} ${subckt}
cload out 0 'cload'
* delay at the input and output thresholds; transition between the slew thresholds
.measure tran delay trig v(in) val=${vin_th} ${in_cross}=1 targ v(out) val=${vout_th} ${out_cross}=1
.measure tran transition trig v(out) val=${vs_first} ${out_cross}=1 targ v(out) val=${vs_second} ${out_cross}=1
* the edge has finished once the output is within the settled share of its rail
.measure tran settle when v(out)=${v_settle} ${out_cross}=1
${control}
.end
