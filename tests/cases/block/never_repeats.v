// PRBS stand-in whose first three outputs never come back
`timescale 1ns / 1ps
module lfsr3 (CLK, RESET_B, SE, SI, OUT, SO);
  input CLK;
  input RESET_B;
  input SE;
  input SI;
  output OUT;
  output SO;
  reg [1:0] count;

  always @(posedge CLK or negedge RESET_B)
    if (~RESET_B) count <= 2'd0;
    else if (count != 2'd3) count <= count + 2'd1;
  assign OUT = count != 2'd3;
  assign SO = OUT;
endmodule
