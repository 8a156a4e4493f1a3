`timescale 1ns/1ps
`celldefine
module tielo (L_LO);
  output L_LO;
  buf (L_LO, 1'b0);
endmodule
`endcelldefine
