// Testbench that clocks one domino cell with A falling at a set time and prints Y every 0.5 ns.
`timescale 1ns / 1ps
module gate_bench;
  parameter real fall = 2.8;  // ns
  reg A = 1'b1;
  reg B = 1'b0;
  reg CLK = 1'b0;
  wire Y;

  `CELL device (.A(A), .B(B), .CLK(CLK), .Y(Y));

  // CLOCK
  initial begin
    #2 CLK = 1'b1;
    #5 CLK = 1'b0;
    #5 CLK = 1'b1;
  end

  // INPUT
  initial
    #(fall) A = 1'b0;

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
