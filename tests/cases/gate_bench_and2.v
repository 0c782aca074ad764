// Testbench that clocks dom_and2_hold1 with one input falling and rising again at set times and the other high, and prints Y every 0.5 ns and at every change.
`timescale 1ns / 1ps
`ifndef FALLING
`define FALLING A
`endif
module gate_bench;
  parameter real fall = 2.8;  // ns
  parameter real rise = 20.0;  // ns, after the end of the bench unless set
  reg A = 1'b1;
  reg B = 1'b1;
  reg CLK = 1'b0;
  wire Y;

  dom_and2_hold1 device (.A(A), .B(B), .CLK(CLK), .Y(Y));

  // CLOCK
  initial begin
    #2 CLK = 1'b1;
    #5 CLK = 1'b0;
    #5 CLK = 1'b1;
  end

  // INPUT
  initial begin
    #(fall) `FALLING = 1'b0;
    #(rise - fall) `FALLING = 1'b1;
  end

  // CHANGES
  always @(Y)
    $display("CHANGE %0.3f %b", $realtime, Y);

  // SAMPLES
  // Samples fall between the edges to avoid races with the inputs
  initial begin
    #0.25;
    repeat (28) begin
      $display("Y %0.2f %b", $realtime, Y);
      #0.5;
    end
    $display("END");
    $finish;
  end
endmodule
