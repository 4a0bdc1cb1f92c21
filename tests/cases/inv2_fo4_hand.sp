* Test input written for CALEF: inv_2 at FO4, a second simulation of the fan-out bench
* Written by hand, apart from calef.benches.fanout; the test fills in the corner's model lines
* and the path of inv_2's netlist of the kind under test. tt: VDD 1.8 V; delays at 50 %.
* A straight ramp of 0.122474 ns from 20 % to 80 % lasts 0.204123 ns rail to rail.
${header}
.include ${netlist}
vdd vdd 0 1.8
vin a 0 pwl(0 0 20p 0 224.123p 1.8 1.5n 1.8 1.704123n 0)

* shaping stage: an inv_2 driving the cell under test and three dummies, each dummy loaded by one
xs   a  0 0 vdd vdd d  sky130_fd_sc_hd__inv_2
xe1  d  0 0 vdd vdd e1 sky130_fd_sc_hd__inv_2
xe2  d  0 0 vdd vdd e2 sky130_fd_sc_hd__inv_2
xe3  d  0 0 vdd vdd e3 sky130_fd_sc_hd__inv_2
xf1  e1 0 0 vdd vdd f1 sky130_fd_sc_hd__inv_2
xf2  e2 0 0 vdd vdd f2 sky130_fd_sc_hd__inv_2
xf3  e3 0 0 vdd vdd f3 sky130_fd_sc_hd__inv_2

* the cell under test, loaded by four inv_2, each loaded by one
xdut d  0 0 vdd vdd y  sky130_fd_sc_hd__inv_2
xl1  y  0 0 vdd vdd l1 sky130_fd_sc_hd__inv_2
xl2  y  0 0 vdd vdd l2 sky130_fd_sc_hd__inv_2
xl3  y  0 0 vdd vdd l3 sky130_fd_sc_hd__inv_2
xl4  y  0 0 vdd vdd l4 sky130_fd_sc_hd__inv_2
xm1  l1 0 0 vdd vdd m1 sky130_fd_sc_hd__inv_2
xm2  l2 0 0 vdd vdd m2 sky130_fd_sc_hd__inv_2
xm3  l3 0 0 vdd vdd m3 sky130_fd_sc_hd__inv_2
xm4  l4 0 0 vdd vdd m4 sky130_fd_sc_hd__inv_2

* the ramp rises first: d falls and y rises (tPLH), then the reverse (tPHL)
.measure tran tplh trig v(d) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.measure tran tphl trig v(d) val=0.9 rise=1 targ v(y) val=0.9 fall=1
* output slews between 20 % and 80 % (0.36 V and 1.44 V)
.measure tran slew_out_rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.measure tran slew_out_fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1

.control
echo "@@begin 0"
tran 1p 3n
echo "@@end 0"
quit
.endc
.end
