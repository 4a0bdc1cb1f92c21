// A test input written for CALEF: combinational logic whose shapes invite each mission cell
// (nor3, a22oi, o21ai, mux2i, nand2, inv), with xors and muxes between them.
module map_design (a, b, c, d, e, s, t, y1, y2, y3, y4, y5, y6, y7, y8);
  input a, b, c, d, e, s, t;
  output y1, y2, y3, y4, y5, y6, y7, y8;
  assign y1 = ~(a | b | c);
  assign y2 = ~((a & b) | (c & d));
  assign y3 = ~((a | b) & c);
  assign y4 = ~(s ? b : a);
  assign y5 = ~(d & e);
  assign y6 = ~e;
  assign y7 = a ^ b ^ c;
  assign y8 = t ? (d ^ e) : (s ? c : ~a);
endmodule
