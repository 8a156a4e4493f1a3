`timescale 1ns/1ps
`celldefine
module tiehi (L_HI);
  output L_HI;
  buf (L_HI, 1'b1);
endmodule
`endcelldefine
