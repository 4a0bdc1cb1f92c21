* Test input written for CALEF: a22oi_1 from A1 in the side state {A2&!B1&!B2} (B1 and B2 tied
* low, the natural ring tie), a second simulation of one entry of that state's timing group.
* Written by hand, apart from calef.benches.nldm and decks/nldm.sp; the test fills in the corner's
* model lines and the path of a22oi_1's extracted netlist. tt: VDD 1.8 V; delays at 50 %,
* transitions from 20 % to 80 % (slew_derate_from_library 1).
* The kit grid's centre: input_net_transition 0.122474 ns, a straight ramp from 20 % to 80 %
* that lasts 0.204123 ns rail to rail; total_output_net_capacitance 0.00666394 pF.
* ports of sky130_fd_sc_hd__a22oi_1: A1 A2 B1 B2 VGND VNB VPB VPWR Y
${header}
.include ${netlist}
vdd vdd 0 1.8
va2 a2 0 1.8
vb1 b1 0 0
vb2 b2 0 0
* Each edge starts from rest, as a table entry does: xrise's A1 rises at 20 ps (Y falls:
* cell_fall, fall_transition) and xfall's A1 falls at 20 ps (Y rises: cell_rise, rise_transition).
vr ar 0 pwl(0 0 20p 0 224.123p 1.8)
vf af 0 pwl(0 1.8 20p 1.8 224.123p 0)
xrise ar a2 b1 b2 0 0 vdd vdd yf sky130_fd_sc_hd__a22oi_1
xfall af a2 b1 b2 0 0 vdd vdd yr sky130_fd_sc_hd__a22oi_1
cf yf 0 0.00666394p
cr yr 0 0.00666394p

.measure tran cell_fall trig v(ar) val=0.9 rise=1 targ v(yf) val=0.9 fall=1
.measure tran cell_rise trig v(af) val=0.9 fall=1 targ v(yr) val=0.9 rise=1
.measure tran fall_transition trig v(yf) val=1.44 fall=1 targ v(yf) val=0.36 fall=1
.measure tran rise_transition trig v(yr) val=0.36 rise=1 targ v(yr) val=1.44 rise=1

.control
echo "@@begin 0"
tran 0.5p 1.5n
echo "@@end 0"
quit
.endc
.end
