// A held flag that feeds an inverter and a domino stage.
module rules_held_mixed (CLK, a, b, c, y, z);
  input CLK;
  input a;
  input b;
  input c;
  output y;
  output z;

  wire held;

  dom_or2_hold1 u_held (.A(a), .B(b), .CLK(CLK), .Y(held));
  hv_inv_x1 u_inv (.A(held), .Y(z));
  dom_or2_std u_load (.A(c), .B(held), .CLK(CLK), .Y(y));
endmodule
