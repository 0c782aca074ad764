// Two domino stages with an inverter between them.
module rules_std_inverter (CLK, a, b, c, y);
  input CLK;
  input a;
  input b;
  input c;
  output y;

  wire first;
  wire first_n;

  dom_or2_std u_first (.A(a), .B(b), .CLK(CLK), .Y(first));
  hv_inv_x1 u_inv (.A(first), .Y(first_n));
  dom_or2_std u_second (.A(first_n), .B(c), .CLK(CLK), .Y(y));
endmodule
