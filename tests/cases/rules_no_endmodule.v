// An inverter whose module is cut short.
module rules_no_endmodule (a, y);
  input a;
  output y;

  hv_inv_x1 u_inv (.A(a), .Y(y));
