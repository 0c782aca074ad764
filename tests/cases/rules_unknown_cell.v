// A latch that the library does not have.
module rules_unknown_cell (CLK, a, y);
  input CLK;
  input a;
  output y;

  hv_latch u_latch (.D(a), .G(CLK), .Q(y));
endmodule
