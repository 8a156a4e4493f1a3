`timescale 1ns/1ps
`celldefine
module inv_x16 (Y, A);
  output Y;
  input A;
  not (Y, A);
  specify
    (A => Y) = (0.037, 0.035);
  endspecify
endmodule
`endcelldefine
