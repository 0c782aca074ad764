// A plain domino stage that feeds a hold2 flag.
module rules_std_hold2 (CLK, a, b, c, y);
  input CLK;
  input a;
  input b;
  input c;
  output y;

  wire any;

  dom_or2_std u_pair (.A(a), .B(b), .CLK(CLK), .Y(any));
  dom_or2_hold2 u_hold (.A(any), .B(c), .CLK(CLK), .Y(y));
endmodule
