// A test input written for CALEF: one instance of each mission cell, every input a port.
module mission_cells (a, b, c, d, e, f, g, h, i, j, k, l, m, n, o, p, y1, y2, y3, y4, y5, y6);
  input a, b, c, d, e, f, g, h, i, j, k, l, m, n, o, p;
  output y1, y2, y3, y4, y5, y6;
  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(y1));
  sky130_fd_sc_hd__nand2_4 u2 (.A(b), .B(c), .Y(y2));
  sky130_fd_sc_hd__nor3_1 u3 (.A(d), .B(e), .C(f), .Y(y3));
  sky130_fd_sc_hd__a22oi_1 u4 (.A1(g), .A2(h), .B1(i), .B2(j), .Y(y4));
  sky130_fd_sc_hd__o21ai_2 u5 (.A1(k), .A2(l), .B1(m), .Y(y5));
  sky130_fd_sc_hd__mux2i_1 u6 (.A0(n), .A1(o), .S(p), .Y(y6));
endmodule
