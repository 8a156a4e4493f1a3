`timescale 1ns/1ps
`celldefine
module buf_x8 (X, A);
  output X;
  input A;
  buf (X, A);
  specify
    (A => X) = (0.071, 0.077);
  endspecify
endmodule
`endcelldefine
