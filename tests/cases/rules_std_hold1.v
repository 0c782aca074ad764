// A plain domino stage that feeds a hold1 flag.
module rules_std_hold1 (CLK, a, b, c, y);
  input CLK;
  input a;
  input b;
  input c;
  output y;

  wire any;

  dom_or2_std u_pair (.A(a), .B(b), .CLK(CLK), .Y(any));
  dom_or2_hold1 u_hold (.A(any), .B(c), .CLK(CLK), .Y(y));
endmodule
