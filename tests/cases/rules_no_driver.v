// An inverter whose input net is never driven.
module rules_no_driver (a, y);
  input a;
  output y;

  wire floating;

  hv_inv_x1 u_inv (.A(floating), .Y(y));
endmodule
