`timescale 1ns/10ps
`celldefine
module inv_x4 (Y, A);
  output Y;
  input A;
  not (Y, A);
endmodule
`endcelldefine
