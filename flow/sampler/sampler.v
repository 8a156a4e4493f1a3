// Every row cell of the library in short chains, so that a routed block holds each one.
module sampler (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y_inv,
    output wire y_buf,
    output wire y_clk0,
    output wire y_clk1,
    output wire y_clk2,
    output wire y_clk3,
    output wire hi,
    output wire lo
);

    wire inv_n1, inv_n2, inv_n3;
    wire buf_n1, buf_n2, buf_n3;
    wire clk_n1, clk_n2;

    // INVERTER CHAIN
    inv_x1 inv_s1 (.A(a), .Y(inv_n1));
    inv_x1 inv_s2 (.A(inv_n1), .Y(inv_n2));
    inv_x4 inv_s3 (.A(inv_n2), .Y(inv_n3));
    inv_x4 inv_s4 (.A(inv_n3), .Y(y_inv));

    // BUFFER CHAIN
    buf_x8 buf_s1 (.A(b), .X(buf_n1));
    inv_x4 buf_s2 (.A(buf_n1), .Y(buf_n2));
    inv_x1 buf_s3 (.A(buf_n2), .Y(buf_n3));
    buf_x8 buf_s4 (.A(buf_n3), .X(y_buf));

    // CLOCK BUFFER CHAIN WITH A FANOUT OF FOUR
    clkbuf_x16 clk_s1 (.A(c), .X(clk_n1));
    clkbuf_x16 clk_s2 (.A(clk_n1), .X(clk_n2));
    inv_x1 clk_leaf0 (.A(clk_n2), .Y(y_clk0));
    inv_x1 clk_leaf1 (.A(clk_n2), .Y(y_clk1));
    inv_x1 clk_leaf2 (.A(clk_n2), .Y(y_clk2));
    inv_x1 clk_leaf3 (.A(clk_n2), .Y(y_clk3));

    // TIES
    tiehi tie_high (.L_HI(hi));
    tielo tie_low (.L_LO(lo));

endmodule
