`timescale 1ns/10ps
`celldefine
module clkbuf_x16 (X, A);
  output X;
  input A;
  buf (X, A);
endmodule
`endcelldefine
