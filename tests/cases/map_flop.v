// A test input written for CALEF: one register, which no mission cell can hold.
module map_flop (clk, a, b, q);
  input clk, a, b;
  output reg q;
  always @(posedge clk) q <= ~(a & b);
endmodule
