`timescale 1ns/1ps
`celldefine
module buf_x2 (X, A);
  output X;
  input A;
  buf (X, A);
  specify
    (A => X) = (0.069, 0.074);
  endspecify
endmodule
`endcelldefine
