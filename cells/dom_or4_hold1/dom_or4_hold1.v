// Footed domino OR4 with held output stage 1, whose Y keeps its last evaluated value while CLK is low.
`timescale 1ns / 1ps
module dom_or4_hold1 (A, B, C, D, CLK, Y);
  input A;
  input B;
  input C;
  input D;
  input CLK;
  output reg Y;

  // DYNAMIC NODE AND OUTPUT
  // discharged is 1 once any input has pulled the dynamic node low, and only CLK low precharges it again.
  // Y is set in the same block as the node to keep a held 1 free of a zero-width 0 at the CLK rise.
  reg discharged;
  wire any = A | B | C | D;
  always @(any or CLK)
    case (CLK)
      1'b0: discharged = 1'b0;
      1'b1: begin
        discharged = discharged | any;
        Y = discharged;
      end
      default: begin
        if (Y !== (discharged | any))
          Y = 1'bx;
        discharged = (discharged | any) === 1'b0 ? 1'b0 : 1'bx;
      end
    endcase

  // INPUT FALLING IN EVALUATION
  // Reported here as well as by $nochange, which Icarus ignores
  always @(negedge A)
    if (CLK === 1'b1)
      $display("VIOLATION %m: A fell at %0.3f ns while CLK was high", $realtime);

  always @(negedge B)
    if (CLK === 1'b1)
      $display("VIOLATION %m: B fell at %0.3f ns while CLK was high", $realtime);

  always @(negedge C)
    if (CLK === 1'b1)
      $display("VIOLATION %m: C fell at %0.3f ns while CLK was high", $realtime);

  always @(negedge D)
    if (CLK === 1'b1)
      $display("VIOLATION %m: D fell at %0.3f ns while CLK was high", $realtime);
endmodule
