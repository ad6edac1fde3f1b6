// Muller C-element: Y rises when A and B are high, falls when both are low, and holds otherwise.
`timescale 1ns / 1ps
`celldefine
module TH22_X1 (A, B, Y);
  input A, B;
  output Y;
  wire set, reset;

  and (set, A, B);
  nor (reset, A, B);
  ember_thresh_hold hold (Y, set, reset);
endmodule
`endcelldefine
