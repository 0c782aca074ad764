// Tie cell of the thick-oxide library.
`timescale 1ns / 1ps
module hv_tiehilo (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
