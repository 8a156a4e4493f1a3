// The five second-drive cells in short chains, so that a routed block holds each one.
module drives (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y_inv0,
    output wire y_inv1,
    output wire y_inv2,
    output wire y_inv3,
    output wire y_buf,
    output wire y_clk0,
    output wire y_clk1,
    output wire y_clk2,
    output wire y_clk3
);

    wire inv_n1, inv_n2, inv_n3;
    wire buf_n1, buf_n2;
    wire clk_n1, clk_n2;

    // TAPERED INVERTER CHAIN WITH A FANOUT OF FOUR
    inv_x2 inv_s1 (.A(a), .Y(inv_n1));
    inv_x8 inv_s2 (.A(inv_n1), .Y(inv_n2));
    inv_x16 inv_s3 (.A(inv_n2), .Y(inv_n3));
    inv_x8 inv_load0 (.A(inv_n3), .Y(y_inv0));
    inv_x8 inv_load1 (.A(inv_n3), .Y(y_inv1));
    inv_x8 inv_load2 (.A(inv_n3), .Y(y_inv2));
    inv_x8 inv_load3 (.A(inv_n3), .Y(y_inv3));

    // BUFFER CHAIN
    buf_x2 buf_s1 (.A(b), .X(buf_n1));
    inv_x2 buf_s2 (.A(buf_n1), .Y(buf_n2));
    buf_x2 buf_s3 (.A(buf_n2), .X(y_buf));

    // CLOCK BUFFER CHAIN WITH A FANOUT OF FOUR
    clkbuf_x4 clk_s1 (.A(c), .X(clk_n1));
    clkbuf_x4 clk_s2 (.A(clk_n1), .X(clk_n2));
    inv_x2 clk_leaf0 (.A(clk_n2), .Y(y_clk0));
    inv_x2 clk_leaf1 (.A(clk_n2), .Y(y_clk1));
    inv_x2 clk_leaf2 (.A(clk_n2), .Y(y_clk2));
    inv_x2 clk_leaf3 (.A(clk_n2), .Y(y_clk3));

endmodule
