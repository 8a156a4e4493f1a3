`timescale 1ns/1ps
`celldefine
module clkbuf_x4 (X, A);
  output X;
  input A;
  buf (X, A);
  specify
    (A => X) = (0.087, 0.088);
  endspecify
endmodule
`endcelldefine
