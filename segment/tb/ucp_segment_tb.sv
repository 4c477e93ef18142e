// Pad-frame segment testbench
`timescale 1ns / 1ps
module ucp_segment_tb;
  localparam int REPORT_EVERY = 500;
  localparam int MAX_ERRORS = 10;

  real period_ns = 20.0;
  int seed = 1;
  int cycles = 2000;

  logic clk_pad = 1'b0;
  wire b_pad, q_pad, x4_pad, x30_pad, t30_pad, ana_pad;

  ucp_segment dut (
    .clk_pad(clk_pad),
    .b_pad(b_pad),
    .q_pad(q_pad),
    .x4_pad(x4_pad),
    .x30_pad(x30_pad),
    .t30_pad(t30_pad),
    .ana_pad(ana_pad)
  );

  // The board holds t30 high while its driver is off, so a released pad reads 1
  pullup (t30_pad);

  // Reference model
  logic q_model, p_model;
  int loads = 0;
  wire core_enable = p_model;
  wire core_value = q_model;

  always @(posedge clk_pad) begin
    q_model <= b_pad;
    p_model <= q_model ^ b_pad;
    if (loads < 2) loads <= loads + 1;
  end

  // Board driver, on b_pad only while the core lets go of it
  logic board_value = 1'b0;
  assign b_pad = core_enable ? 1'bz : board_value;

  // Input sequence
  logic [31:0] state;

  function automatic logic [31:0] next_state(logic [31:0] value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  // Output checks
  int checks = 0;
  int errors = 0;
  int core_cycles = 0;
  int board_cycles = 0;

  task automatic expect_pad(string name, logic seen, logic wanted, int cycle);
    checks++;
    if (seen !== wanted) begin
      errors++;
      $display("cycle %0d: %s is %b, model %b (b %b)", cycle, name, seen, wanted, b_pad);
    end
  endtask

  task automatic check_outputs(int cycle);
    if (core_enable) begin
      core_cycles++;
      expect_pad("b_pad driven by the core", b_pad, core_value, cycle);
    end else begin
      board_cycles++;
      expect_pad("b_pad driven by the board", b_pad, board_value, cycle);
    end
    expect_pad("q_pad", q_pad, q_model, cycle);
    expect_pad("x4_pad", x4_pad, q_model & p_model, cycle);
    expect_pad("x30_pad", x30_pad, q_model | p_model, cycle);
    expect_pad("t30_pad", t30_pad, q_model ? p_model : 1'b1, cycle);
  endtask

  // Clock
  initial begin
    void'($value$plusargs("period_ns=%f", period_ns));
    forever #(period_ns / 2.0) clk_pad = ~clk_pad;
  end

  // Stimulus
  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", cycles));
    state = 32'h9e37_79b9 ^ seed;
    $display("ucp_segment_tb: seed %0d, period %0.3f ns, %0d cycles", seed, period_ns, cycles);

    // Stop a run that stalls
    fork
      begin
        #(period_ns * (cycles + 20));
        $display("watchdog: no end after %0d cycles", cycles + 20);
        $display("BENCH FAIL");
        $finish;
      end
    join_none

    for (int cycle = 1; cycle <= cycles && errors < MAX_ERRORS; cycle++) begin
      @(negedge clk_pad);

      // Judge the pads once both registers have loaded
      if (loads >= 2) check_outputs(cycle);

      // Draw the next inputs
      state = next_state(state);
      board_value = state[19];

      if (cycle % REPORT_EVERY == 0)
        $display("cycle %0d: %0d checks, %0d errors", cycle, checks, errors);
    end

    $display("b_pad driven by the core in %0d cycles and by the board in %0d", core_cycles, board_cycles);
    if (errors == 0 && core_cycles > 0 && board_cycles > 0) begin
      $display("%0d checks passed", checks);
      $display("BENCH PASS");
    end else begin
      $display("%0d of %0d checks failed", errors, checks);
      $display("BENCH FAIL");
    end
    $finish;
  end
endmodule
