// A held flag buffered by two inverters into a domino stage.
module rules_held_buffer (CLK, a, b, c, y);
  input CLK;
  input a;
  input b;
  input c;
  output y;

  wire held;
  wire held_n;
  wire buffered;

  dom_or2_hold1 u_held (.A(a), .B(b), .CLK(CLK), .Y(held));
  hv_inv_x1 u_inv1 (.A(held), .Y(held_n));
  hv_inv_x1 u_inv2 (.A(held_n), .Y(buffered));
  dom_or2_std u_load (.A(buffered), .B(c), .CLK(CLK), .Y(y));
endmodule
