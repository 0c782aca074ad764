// An inverter connected by a pin it does not have.
module rules_unknown_pin (a, y);
  input a;
  output y;

  hv_inv_x1 u_inv (.A(a), .Z(y));
endmodule
