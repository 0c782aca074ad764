// Testbench that clocks dom_or4_hold1 with one input falling at a set time and prints Y every 0.5 ns.
`timescale 1ns / 1ps
`ifndef FALLING
`define FALLING C
`endif
module gate_bench;
  parameter real fall = 2.8;  // ns
  reg A;
  reg B;
  reg C;
  reg D;
  reg CLK = 1'b0;
  wire Y;

  dom_or4_hold1 device (.A(A), .B(B), .C(C), .D(D), .CLK(CLK), .Y(Y));

  // CLOCK
  initial begin
    #2 CLK = 1'b1;
    #5 CLK = 1'b0;
    #5 CLK = 1'b1;
  end

  // INPUT
  initial begin
    {A, B, C, D} = 4'b0000;
    `FALLING = 1'b1;
    #(fall) `FALLING = 1'b0;
  end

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
