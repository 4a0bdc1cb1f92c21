* CALEF output drive: ${cell} pin ${pin}, side state {${when}}, ${kind} netlist
* the output is swept from 0 to VDD by a source: with the pin at VDD the pull-down conducts,
* and IDSAT_n is its current at V(Y) = VDD; with the pin at 0 the pull-up conducts, and
* IDSAT_p is its current at V(Y) = 0. the source's current is negative where the cell sinks.
${header}
.include ${netlist}
vdd vdd 0 ${vdd}
${sides}
vpin_on pin_on 0 ${vdd}
vpin_off pin_off 0 0
xdown ${down_ports} ${subckt}
xup ${up_ports} ${subckt}
vydown ydown 0 0
vyup yup 0 0
.measure dc idsat_n find i(vydown) at=${vdd}
.measure dc idsat_p find i(vyup) at=0
.control
echo "@@begin 0"
dc vydown 0 ${vdd} ${sweep_step}
echo "@@end 0"
echo "@@begin 1"
dc vyup 0 ${vdd} ${sweep_step}
echo "@@end 1"
quit
.endc
.end
