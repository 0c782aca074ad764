// A held flag that drives a block output.
module rules_held_output (CLK, a, b, y);
  input CLK;
  input a;
  input b;
  output y;

  dom_or2_hold1 u_held (.A(a), .B(b), .CLK(CLK), .Y(y));
endmodule
