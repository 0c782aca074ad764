// A held flag that feeds a domino stage directly.
module rules_held_domino (CLK, a, b, c, y);
  input CLK;
  input a;
  input b;
  input c;
  output y;

  wire held;

  dom_or2_hold1 u_held (.A(a), .B(b), .CLK(CLK), .Y(held));
  dom_or2_std u_load (.A(held), .B(c), .CLK(CLK), .Y(y));
endmodule
