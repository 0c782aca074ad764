// Two inverters that drive the same net.
module rules_two_drivers (a, b, y);
  input a;
  input b;
  output y;

  wire shared;

  hv_inv_x1 u_first (.A(a), .Y(shared));
  hv_inv_x1 u_second (.A(b), .Y(shared));
  hv_inv_x1 u_out (.A(shared), .Y(y));
endmodule
