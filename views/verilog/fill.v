`timescale 1ns/10ps
`celldefine
module fill ();
endmodule
`endcelldefine
