`timescale 1ns/10ps
`celldefine
module inv_x1 (Y, A);
  output Y;
  input A;
  not (Y, A);
endmodule
`endcelldefine
