// Wake-up request detector whose flags hold through the low clock phase.
module ctrl_block (CLK, req0, req1, req2, req3, urgent0, urgent1, wake, urgent);
  input CLK;
  input req0;
  input req1;
  input req2;
  input req3;
  input urgent0;
  input urgent1;
  output wake;
  output urgent;

  wire any01;
  wire any23;
  wire wake_held;
  wire wake_n;
  wire urgent_held;
  wire urgent_n;

  // REQUEST PAIRS
  dom_or2_std u_pair01 (.A(req0), .B(req1), .CLK(CLK), .Y(any01));
  dom_or2_std u_pair23 (.A(req2), .B(req3), .CLK(CLK), .Y(any23));

  // HELD FLAGS
  dom_or2_hold1 u_wake (.A(any01), .B(any23), .CLK(CLK), .Y(wake_held));
  dom_or2_hold2 u_urgent (.A(urgent0), .B(urgent1), .CLK(CLK), .Y(urgent_held));

  // OUTPUT BUFFERS
  hv_inv_x1 u_wake_n (.A(wake_held), .Y(wake_n));
  hv_inv_x1 u_wake_out (.A(wake_n), .Y(wake));
  hv_inv_x1 u_urgent_n (.A(urgent_held), .Y(urgent_n));
  hv_inv_x1 u_urgent_out (.A(urgent_n), .Y(urgent));
endmodule
