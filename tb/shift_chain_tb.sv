`timescale 1ns/1ps

module shift_chain_tb;

  logic        clk;
  logic        rst_n;
  logic        sin;
  logic        update;
  wire         sout;
  wire  [63:0] cfg;

  shift_chain dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .sin    (sin),
    .update (update),
    .sout   (sout),
    .cfg    (cfg)
  );

  real         period_ns;
  int unsigned seed;
  string       test;
  logic [63:0] random_state;
  int          cycles;
  bit          checking;
  bit          failed;

  // REFERENCE MODEL
  int          release_edges;           // clock edges seen since rst_n rose
  logic [63:0] model_chain;             // first bit in sits highest after 64 edges
  logic [63:0] model_cfg;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      release_edges <= 0;
      model_chain   <= '0;
      model_cfg     <= '0;
    end else if (release_edges < 2)
      release_edges <= release_edges + 1;
    else begin
      model_chain <= {model_chain[62:0], sin};
      if (update)
        model_cfg <= model_chain;
    end

  // CYCLE CHECKER
  always @(negedge clk)
    if (checking) begin
      cycles = cycles + 1;
      if (sout !== model_chain[63])
        fail($sformatf("sout is %b, expected %b", sout, model_chain[63]));
      if (cfg !== model_cfg)
        fail($sformatf("cfg is %h, expected %h", cfg, model_cfg));
    end

  // HELPERS
  // $finish takes effect at the end of the time step, so only the first reason is printed.
  task automatic fail(input string reason);
    if (!failed)
      $display("BENCH FAIL %s (cycle %0d, %0t)", reason, cycles, $time);
    failed = 1'b1;
    $finish;
  endtask

  function automatic logic [63:0] next_word();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 7);
    random_state = random_state ^ (random_state << 17);
    return random_state;
  endfunction

  // Every task below is entered and left at a falling clock edge, where the inputs change.
  task automatic cycle(input logic serial_bit, input logic load);
    sin    = serial_bit;
    update = load;
    @(negedge clk);
  endtask

  // Bits go in from word[63] down, and seen collects sout as the rising edge samples it.
  task automatic shift_word(input logic [63:0] word, input logic update_first, output logic [63:0] seen);
    logic [63:0] cfg_before;
    for (int position = 63; position >= 0; position--) begin
      seen[position] = sout;
      cfg_before     = cfg;
      cycle(word[position], update_first && position == 63);
      if (!(update_first && position == 63) && cfg !== cfg_before)
        fail($sformatf("cfg moved from %h to %h with update low", cfg_before, cfg));
    end
  endtask

  task automatic expect_word(input logic [63:0] seen, input logic [63:0] expected, input string what);
    if (seen !== expected)
      fail($sformatf("%s: sout gave %h, expected %h", what, seen, expected));
  endtask

  task automatic expect_cleared(input string when);
    if (sout !== 1'b0 || cfg !== '0)
      fail($sformatf("%s: sout %b cfg %h, expected cleared", when, sout, cfg));
  endtask

  // Waits a fraction of a period past the falling edge, so a rising edge passes when it exceeds 0.5.
  task automatic wait_into_cycle(input real fraction);
    #(fraction * period_ns);
  endtask

  function automatic real pick_fraction(input bit high_phase);
    real fraction;
    fraction = 0.1 + 0.3 * real'(next_word() % 64) / 64.0;
    return high_phase ? fraction + 0.5 : fraction;
  endfunction

  // RESET BETWEEN EDGES
  // sin and update stay high through reset and release, so a chain that wakes early takes in ones.
  task automatic async_reset(input real assert_fraction, input int low_cycles, input real release_fraction);
    sin    = 1'b1;
    update = 1'b1;
    wait_into_cycle(assert_fraction);
    rst_n = 1'b0;
    #(0.05 * period_ns);
    expect_cleared("at reset assertion");

    @(negedge clk);
    expect_cleared("reset low");
    repeat (low_cycles) begin
      cycle(1'b1, 1'b1);
      expect_cleared("reset low");
    end

    wait_into_cycle(release_fraction);
    rst_n = 1'b1;
    @(posedge clk);
    @(negedge clk);
    expect_cleared("first release cycle");
    cycle(1'b1, 1'b1);
    expect_cleared("second release cycle");
    update = 1'b0;
  endtask

  // A pulse that rises again before the next rising edge.
  task automatic short_reset_pulse();
    sin    = 1'b1;
    update = 1'b1;
    wait_into_cycle(0.1);
    rst_n = 1'b0;
    #(0.05 * period_ns);
    expect_cleared("at short reset pulse");
    #(0.1 * period_ns);
    rst_n = 1'b1;
    @(negedge clk);
    expect_cleared("first release cycle after short pulse");
    cycle(1'b1, 1'b1);
    expect_cleared("second release cycle after short pulse");
    update = 1'b0;
  endtask

  // Shifts until a one sits at sout and cfg holds a non-zero word.
  task automatic fill_chain();
    logic [63:0] first, second, seen;
    first = next_word() | 64'h1;
    shift_word(first, 1'b0, seen);
    second = next_word();
    cycle(second[63], 1'b1);
    for (int position = 62; position >= 0 && !sout; position--)
      cycle(second[position], 1'b0);
    if (sout !== 1'b1 || cfg !== first)
      fail($sformatf("chain not filled before reset: sout %b cfg %h", sout, cfg));
  endtask

  // After a reset, 64 zeros come out ahead of the first word.
  task automatic check_restart();
    logic [63:0] first, second, seen;
    first  = next_word();
    second = next_word();
    shift_word(first, 1'b0, seen);
    expect_word(seen, '0, "zeros after reset");
    shift_word(second, 1'b1, seen);
    expect_word(seen, first, "first word after reset");
    if (cfg !== first)
      fail($sformatf("cfg %h after reset and update, expected %h", cfg, first));
  endtask

  // TESTS
  task automatic test_shift();
    logic [63:0] previous, word, seen;
    previous = '0;
    for (int index = 0; index < 10; index++) begin
      word = index == 1 ? ~previous : next_word();
      shift_word(word, 1'b0, seen);
      expect_word(seen, previous, index == 0 ? "zeros from reset" : "word out");
      if (cfg !== '0)
        fail("cfg moved without update");
      previous = word;
    end
    shift_word('0, 1'b0, seen);
    expect_word(seen, previous, "last word out");
  endtask

  task automatic test_update();
    logic [63:0] previous, word, seen, held;
    previous = next_word();
    shift_word(previous, 1'b0, seen);
    for (int index = 0; index < 10; index++) begin
      word = index == 0 ? ~previous : next_word();
      shift_word(word, 1'b1, seen);
      expect_word(seen, previous, "word out");
      if (cfg !== previous)
        fail($sformatf("cfg %h after update, expected %h", cfg, previous));
      previous = word;
    end

    // update held high, cfg follows the chain every cycle
    word = next_word();
    for (int position = 63; position >= 0; position--)
      cycle(word[position], 1'b1);
    if (cfg !== {previous[0], word[63:1]})
      fail($sformatf("cfg %h with update held high", cfg));
    previous = word;

    // update in the middle of a word
    word = next_word();
    for (int position = 63; position >= 0; position--) begin
      held = cfg;
      cycle(word[position], position == 31);
      if (position != 31 && cfg !== held)
        fail("cfg moved with update low");
    end
    if (cfg !== {previous[31:0], word[63:32]})
      fail($sformatf("cfg %h after update in mid word", cfg));
    previous = word;
    word = next_word();
    shift_word(word, 1'b1, seen);
    expect_word(seen, previous, "word out");
    if (cfg !== previous)
      fail($sformatf("cfg %h after update, expected %h", cfg, previous));
  endtask

  task automatic test_reset();
    for (int round = 0; round < 8; round++) begin
      fill_chain();
      async_reset(pick_fraction(round[0]), round % 4, pick_fraction(round[1]));
      check_restart();
    end

    fill_chain();
    short_reset_pulse();
    check_restart();

    // reset again during the release cycles
    fill_chain();
    sin    = 1'b1;
    update = 1'b1;
    wait_into_cycle(0.3);
    rst_n = 1'b0;
    @(negedge clk);
    wait_into_cycle(0.2);
    rst_n = 1'b1;
    @(negedge clk);
    wait_into_cycle(0.2);
    rst_n = 1'b0;
    #(0.05 * period_ns);
    expect_cleared("reset during release");
    wait_into_cycle(0.1);
    rst_n = 1'b1;
    @(negedge clk);
    expect_cleared("first release cycle after second reset");
    cycle(1'b1, 1'b1);
    expect_cleared("second release cycle after second reset");
    update = 1'b0;
    check_restart();
  endtask

  task automatic test_workload();
    logic [63:0] previous, word, seen;
    previous = '0;
    for (int index = 0; index < 60; index++) begin
      word = next_word();
      shift_word(word, index > 0, seen);
      expect_word(seen, previous, index == 0 ? "zeros from reset" : "word out");
      previous = word;
    end
    shift_word('0, 1'b1, seen);
    expect_word(seen, previous, "last word out");
    if (cfg !== previous)
      fail($sformatf("cfg %h after last update, expected %h", cfg, previous));
  endtask

  // MAIN
  initial begin
    period_ns = 10.0;
    seed      = 1;
    test      = "workload";
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("test=%s", test));
    random_state = 64'h9e37_79b9_7f4a_7c15 ^ (64'(seed) * 64'h2545_f491_4f6c_dd1d);
    if (random_state == '0)
      random_state = 64'h1;
    cycles   = 0;
    checking = 1'b0;
    failed   = 1'b0;
    clk      = 1'b0;
    rst_n    = 1'b1;
    sin      = 1'b0;
    update   = 1'b0;

    fork
      forever #(period_ns / 2.0) clk = ~clk;
    join_none

    // The limit is well above the longest run (about 4000 cycles).
    fork
      begin
        #(20000.0 * period_ns);
        fail("watchdog");
      end
    join_none

    // Flip-flops start at random values in gate simulation, so nothing is judged
    // until a rising edge has passed with reset low.
    #(0.25 * period_ns);
    rst_n  = 1'b0;
    sin    = 1'b1;
    update = 1'b1;
    @(posedge clk);
    @(negedge clk);
    checking = 1'b1;
    expect_cleared("reset low");
    repeat (3) begin
      cycle(1'b1, 1'b1);
      expect_cleared("reset low");
    end
    wait_into_cycle(0.2);
    rst_n = 1'b1;
    @(negedge clk);
    expect_cleared("first release cycle");
    cycle(1'b1, 1'b1);
    expect_cleared("second release cycle");
    update = 1'b0;

    case (test)
      "shift":    test_shift();
      "update":   test_update();
      "reset":    test_reset();
      "workload": test_workload();
      default:    fail($sformatf("unknown test %s", test));
    endcase

    if (!failed) begin
      $display("FIGURE cycles %0d", cycles);
      $display("BENCH PASS");
    end
    $finish;
  end

endmodule
