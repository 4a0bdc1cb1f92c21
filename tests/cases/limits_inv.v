// A test input written for CALEF: one sky130_fd_sc_hd__inv_2 between an input port and an output port.
module limits_inv (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(y));
endmodule
