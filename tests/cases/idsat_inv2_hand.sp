* Test input written for CALEF: inv_2 output drive at one point, a second working of the idsat bench
* Written by hand, apart from calef.benches.idsat; the test fills in the corner's model lines and
* the path of inv_2's extracted netlist. tt: VDD 1.8 V. xn holds A at VDD and Y at VDD, so its
* pull-down alone conducts; xp holds A at 0 and Y at 0, so its pull-up alone conducts.
${header}
.include ${netlist}
vdd vdd 0 1.8
van an 0 1.8
vap ap 0 0
xn an 0 0 vdd vdd yn sky130_fd_sc_hd__inv_2
xp ap 0 0 vdd vdd yp sky130_fd_sc_hd__inv_2
vyn yn 0 1.8
vyp yp 0 0
.control
op
print i(vyn) i(vyp)
quit
.endc
.end
