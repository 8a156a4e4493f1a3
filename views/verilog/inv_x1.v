`timescale 1ns/1ps
`celldefine
module inv_x1 (Y, A);
  output Y;
  input A;
  not (Y, A);
  specify
    (A => Y) = (0.039, 0.036);
  endspecify
endmodule
`endcelldefine
