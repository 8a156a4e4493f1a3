// Serial configuration chain: 64 bits shift in from sin and are copied to cfg on update.
module shift_chain (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        sin,
  input  wire        update,
  output wire        sout,
  output reg  [63:0] cfg
);

  // RESET: asserted at once, released two clock edges later
  reg [1:0] release_sync;
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  wire chain_rst_n = release_sync[1];

  // SHIFT STAGE
  reg [63:0] shift;
  always @(posedge clk or negedge chain_rst_n)
    if (!chain_rst_n)
      shift <= 64'd0;
    else
      shift <= {shift[62:0], sin};

  assign sout = shift[63];

  // UPDATE STAGE
  always @(posedge clk or negedge chain_rst_n)
    if (!chain_rst_n)
      cfg <= 64'd0;
    else if (update)
      cfg <= shift;

endmodule
