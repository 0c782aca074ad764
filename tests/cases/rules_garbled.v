// A domino stage whose connection list lost a comma.
module rules_garbled (CLK, a, b, y);
  input CLK;
  input a;
  input b;
  output y;

  /* the pair below
     is the only stage */
  dom_or2_std u_pair (.A(a), .B(b),
                      .CLK(CLK) .Y(y));
endmodule
