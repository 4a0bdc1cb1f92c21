* Test input written for CALEF: a second review, case 4 (driver resistance of the RC ladder).
* inv_2 (extracted): the pull-down's IDSAT at Vgs = Vds = VDD, and the fall delay into 0.1 pF
* from a 10 ps input edge. The model header and the netlist path are rendered by the test.
${header}
.include ${netlist}
vdd vdd 0 1.8
va a 0 1.8
vy y 0 1.8
x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
va2 a2 0 pwl(0 0 20p 0 36.67p 1.8)
x2 a2 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2
c2 y2 0 0.1p
.measure tran tphl trig v(a2) val=0.9 rise=1 targ v(y2) val=0.9 fall=1
.measure tran idsat find i(vy) at=1p
.control
echo "@@begin 0"
tran 1p 3n
echo "@@end 0"
quit
.endc
.end
