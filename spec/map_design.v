// Small design that Yosys maps onto each Liberty written: a parity tree, a majority voter and an AND-OR select.
module map_design (p, a, b, c, sel, d, parity, vote, pick);
  input [3:0] p;
  input a, b, c;
  input [1:0] sel, d;
  output parity, vote, pick;

  assign parity = ^p;
  assign vote = (a & b) | (b & c) | (a & c);
  assign pick = (sel[0] & d[0]) | (sel[1] & d[1]);
endmodule
