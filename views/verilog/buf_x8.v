`timescale 1ns/10ps
`celldefine
module buf_x8 (X, A);
  output X;
  input A;
  buf (X, A);
endmodule
`endcelldefine
