// A test input written for CALEF: three sky130_fd_sc_hd__a22oi_1 driven from one A1 port.
// u_low ties B1 = B2 = 0, u_high ties B1 = 1, B2 = 0 (A2 = 1 in both, so A1 is sensitised),
// and u_free takes every side input from a port.
module a22oi_tied (a1, a2, b1, b2, y_low, y_high, y_free);
  input a1, a2, b1, b2;
  output y_low, y_high, y_free;
  sky130_fd_sc_hd__a22oi_1 u_low (.A1(a1), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(y_low));
  sky130_fd_sc_hd__a22oi_1 u_high (.A1(a1), .A2(1'b1), .B1(1'b1), .B2(1'b0), .Y(y_high));
  sky130_fd_sc_hd__a22oi_1 u_free (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .Y(y_free));
endmodule
