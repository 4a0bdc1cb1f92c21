// A test input written for CALEF: one sky130_fd_sc_hd__mux2i_1, each input and the output a port.
module mux2i_s (a0, a1, s, y);
  input a0, a1, s;
  output y;
  sky130_fd_sc_hd__mux2i_1 u1 (.A0(a0), .A1(a1), .S(s), .Y(y));
endmodule
