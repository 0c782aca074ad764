// A domino input tied high.
module rules_tie_high (CLK, a, y);
  input CLK;
  input a;
  output y;

  wire low;
  wire high;

  hv_tiehilo u_tie (.HI(high), .LO(low));
  dom_or2_std u_stage (.A(a), .B(high), .CLK(CLK), .Y(y));
endmodule
