// PRBS stand-in whose first three outputs never come back
`timescale 1ns / 1ps
module lfsr3 (CLK, RESET_B, SE, SI, OUT, SO, OUT_R);
  input CLK;
  input RESET_B;
  input SE;
  input SI;
  output OUT;
  output SO;
  output reg OUT_R;
  reg [1:0] count;

  always @(posedge CLK or negedge RESET_B)
    if (~RESET_B) count <= 2'd0;
    else if (count != 2'd3) count <= count + 2'd1;
  assign OUT = count != 2'd3;
  assign SO = OUT;

  always @(posedge CLK or negedge RESET_B)
    if (~RESET_B) OUT_R <= 1'b0;
    else OUT_R <= OUT;
endmodule
