* Test input written for CALEF: a22oi_1 pin A1 at FO4, a second simulation of the fan-out bench
* Written by hand, apart from calef.benches.fanout; the test fills in the corner's model lines
* and the path of a22oi_1's extracted netlist. tt: VDD 1.8 V; delays at 50 %.
* side state {A2&B1&!B2}: the state the benches keep for A1 (negative_unate), so Y = !A1.
* A straight ramp of 0.122474 ns from 20 % to 80 % lasts 0.204123 ns rail to rail.
* ports of sky130_fd_sc_hd__a22oi_1: A1 A2 B1 B2 VGND VNB VPB VPWR Y
${header}
.include ${netlist}
vdd vdd 0 1.8
va2 a2 0 1.8
vb1 b1 0 1.8
vb2 b2 0 0
vin a 0 pwl(0 0 20p 0 224.123p 1.8 1.5n 1.8 1.704123n 0)

* shaping stage: an a22oi_1 driving the cell under test and three dummies, each dummy loaded by one
xs   a  a2 b1 b2 0 0 vdd vdd d  sky130_fd_sc_hd__a22oi_1
xe1  d  a2 b1 b2 0 0 vdd vdd e1 sky130_fd_sc_hd__a22oi_1
xe2  d  a2 b1 b2 0 0 vdd vdd e2 sky130_fd_sc_hd__a22oi_1
xe3  d  a2 b1 b2 0 0 vdd vdd e3 sky130_fd_sc_hd__a22oi_1
xf1  e1 a2 b1 b2 0 0 vdd vdd f1 sky130_fd_sc_hd__a22oi_1
xf2  e2 a2 b1 b2 0 0 vdd vdd f2 sky130_fd_sc_hd__a22oi_1
xf3  e3 a2 b1 b2 0 0 vdd vdd f3 sky130_fd_sc_hd__a22oi_1

* the cell under test, its A1 loaded by four a22oi_1 on A1, each loaded by one; the loads
* hang behind a 0 V source so that their charge can be integrated
xdut d  a2 b1 b2 0 0 vdd vdd y  sky130_fd_sc_hd__a22oi_1
vq   y  yl 0
xl1  yl a2 b1 b2 0 0 vdd vdd l1 sky130_fd_sc_hd__a22oi_1
xl2  yl a2 b1 b2 0 0 vdd vdd l2 sky130_fd_sc_hd__a22oi_1
xl3  yl a2 b1 b2 0 0 vdd vdd l3 sky130_fd_sc_hd__a22oi_1
xl4  yl a2 b1 b2 0 0 vdd vdd l4 sky130_fd_sc_hd__a22oi_1
xm1  l1 a2 b1 b2 0 0 vdd vdd m1 sky130_fd_sc_hd__a22oi_1
xm2  l2 a2 b1 b2 0 0 vdd vdd m2 sky130_fd_sc_hd__a22oi_1
xm3  l3 a2 b1 b2 0 0 vdd vdd m3 sky130_fd_sc_hd__a22oi_1
xm4  l4 a2 b1 b2 0 0 vdd vdd m4 sky130_fd_sc_hd__a22oi_1

* the ramp rises first: d falls and y rises (tPLH), then the reverse (tPHL)
.measure tran tplh trig v(d) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.measure tran tphl trig v(d) val=0.9 rise=1 targ v(y) val=0.9 fall=1
* output slews between 20 % and 80 % (0.36 V and 1.44 V)
.measure tran slew_out_rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.measure tran slew_out_fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
* charge into the four loads while y rises (first half) and while it falls (second half)
.measure tran q_rise integ i(vq) from=0 to=1.5n
.measure tran q_fall integ i(vq) from=1.5n

.control
echo "@@begin 0"
tran 1p 3n
echo "@@end 0"
quit
.endc
.end
