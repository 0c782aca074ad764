// A hold1 flag that feeds a hold2 flag.
module rules_held_hold2 (CLK, a, b, c, y);
  input CLK;
  input a;
  input b;
  input c;
  output y;

  wire held;

  dom_or2_hold1 u_held (.A(a), .B(b), .CLK(CLK), .Y(held));
  dom_or2_hold2 u_hold (.A(held), .B(c), .CLK(CLK), .Y(y));
endmodule
