// A held flag from one request, with its other input tied low.
module rules_tie_low (CLK, a, y);
  input CLK;
  input a;
  output y;

  wire low;
  wire high;
  wire held;

  hv_tiehilo u_tie (.HI(high), .LO(low));
  dom_or2_hold2 u_flag (.A(a), .B(low), .CLK(CLK), .Y(held));
  hv_inv_x1 u_out (.A(held), .Y(y));
endmodule
