// Wake-up request detector whose flags hold through the low clock phase.
module ctrl_block (CLK, req0, req1, req2, req3, urgent0, urgent1, fault, arm, wake, urgent, alarm, trip);
  input CLK;
  input req0;
  input req1;
  input req2;
  input req3;
  input urgent0;
  input urgent1;
  input fault;
  input arm;
  output wake;
  output urgent;
  output alarm;
  output trip;

  wire any01;
  wire any23;
  wire wake_held;
  wire wake_n;
  wire urgent_held;
  wire urgent_n;
  wire fault_held;
  wire fault_n;
  wire trip_held;
  wire trip_n;
  wire tie_high;
  wire tie_low;

  // REQUEST PAIRS
  dom_or2_std u_pair01 (.A(req0), .B(req1), .CLK(CLK), .Y(any01));
  dom_or2_std u_pair23 (.A(req2), .B(req3), .CLK(CLK), .Y(any23));

  // HELD FLAGS
  // An urgent request wakes the block as well. The fault flag has one source, so its
  // second input is tied low.
  hv_tiehilo u_tie (.HI(tie_high), .LO(tie_low));
  dom_or4_hold1 u_wake (.A(any01), .B(any23), .C(urgent0), .D(urgent1), .CLK(CLK), .Y(wake_held));
  dom_or2_hold2 u_urgent (.A(urgent0), .B(urgent1), .CLK(CLK), .Y(urgent_held));
  dom_or2_hold1 u_fault (.A(fault), .B(tie_low), .CLK(CLK), .Y(fault_held));
  dom_and2_hold1 u_trip (.A(fault), .B(arm), .CLK(CLK), .Y(trip_held));

  // OUTPUT DRIVERS
  hv_inv_x1 u_wake_n (.A(wake_held), .Y(wake_n));
  hv_inv_x4 u_wake_out (.A(wake_n), .Y(wake));
  hv_inv_x1 u_urgent_n (.A(urgent_held), .Y(urgent_n));
  hv_inv_x4 u_urgent_out (.A(urgent_n), .Y(urgent));
  hv_inv_x1 u_fault_n (.A(fault_held), .Y(fault_n));
  hv_inv_x4 u_fault_out (.A(fault_n), .Y(alarm));
  hv_inv_x1 u_trip_n (.A(trip_held), .Y(trip_n));
  hv_inv_x4 u_trip_out (.A(trip_n), .Y(trip));
endmodule
