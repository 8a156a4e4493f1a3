`timescale 1ns/1ps
`celldefine
module clkbuf_x16 (X, A);
  output X;
  input A;
  buf (X, A);
  specify
    (A => X) = (0.076, 0.077);
  endspecify
endmodule
`endcelldefine
