// A held flag through a clock buffer into a domino input.
module rules_held_clock_buffer (CLK, a, b, c, y);
  input CLK;
  input a;
  input b;
  input c;
  output y;

  wire held;
  wire buffered;

  dom_or2_hold1 u_held (.A(a), .B(b), .CLK(CLK), .Y(held));
  hv_buf_x2 u_buf (.A(held), .Y(buffered));
  dom_or2_std u_load (.A(buffered), .B(c), .CLK(CLK), .Y(y));
endmodule
