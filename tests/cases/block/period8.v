// PRBS stand-in whose output repeats every 8 cycles
`timescale 1ns / 1ps
module lfsr3 (CLK, RESET_B, SE, SI, OUT, SO, OUT_R);
  input CLK;
  input RESET_B;
  input SE;
  input SI;
  output OUT;
  output SO;
  output reg OUT_R;
  reg [2:0] count;
  wire [7:0] pattern = 8'b01110100;

  always @(posedge CLK or negedge RESET_B)
    if (~RESET_B) count <= 3'd0;
    else count <= count + 3'd1;
  assign OUT = pattern[count];
  assign SO = OUT;

  always @(posedge CLK or negedge RESET_B)
    if (~RESET_B) OUT_R <= 1'b0;
    else OUT_R <= OUT;
endmodule
