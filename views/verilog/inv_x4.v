`timescale 1ns/1ps
`celldefine
module inv_x4 (Y, A);
  output Y;
  input A;
  not (Y, A);
  specify
    (A => Y) = (0.037, 0.034);
  endspecify
endmodule
`endcelldefine
