// Domino stages clocked through a clock buffer.
module rules_clock_buffer (CLK, a, b, c, y);
  input CLK;
  input a;
  input b;
  input c;
  output y;

  wire clock_leaf;
  wire pair;
  wire held;

  hv_buf_x2 u_clock (.A(CLK), .Y(clock_leaf));
  dom_or2_std u_pair (.A(a), .B(b), .CLK(clock_leaf), .Y(pair));
  dom_or2_hold1 u_held (.A(pair), .B(c), .CLK(clock_leaf), .Y(held));
  hv_inv_x4 u_out (.A(held), .Y(y));
endmodule
