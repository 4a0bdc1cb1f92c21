* Test input written for CALEF: inv_2 into metal1, 1 um by 1000 um, under the grid's first slew
* Written apart from calef.wires.cells: the test fills in the model lines, the path of inv_2's
* extracted netlist, the ramp, the wire's sections and the step. The step is also the largest
* ngspice may take, so the whole run holds at least 20 points a ramp. tt: VDD 1.8 V, thresholds
* at 50 %.
${header}
.include ${netlist}
vdd vdd 0 1.8
va a 0 pwl(0 0 100p 0 '100p+${ramp}' 1.8 2n 1.8 '2n+${ramp}' 0)
xdrive a 0 0 vdd vdd n0 sky130_fd_sc_hd__inv_2
${sections}
xrecv n${last} 0 0 vdd vdd r sky130_fd_sc_hd__inv_2
xload r 0 0 vdd vdd l sky130_fd_sc_hd__inv_2
.measure tran tphl trig v(a) val=0.9 rise=1 targ v(n${last}) val=0.9 fall=1
.measure tran tplh trig v(a) val=0.9 fall=1 targ v(n${last}) val=0.9 rise=1
.control
echo "@@begin 0"
tran ${step} 4n 0 ${step}
echo "@@end 0"
quit
.endc
.end
