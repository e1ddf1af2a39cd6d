// Tune controller testbench
`timescale 1ns / 1ps

module tb_tune_controller;

  localparam int UNIT = 3;
  localparam int PRECHARGE = 4;
  localparam int SETTLE = 6;
  localparam real TARGET = 100e-9;
  localparam real PROGRAM_STEP = 0.00498754;  // ln(1.005), 0.5% a code-0 pulse

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [2:0] row_address = 3'd5;
  logic column = 1'b1;
  logic comp = 1'b0;
  logic [7:0] row;
  logic col;
  logic [1:0] mode;
  logic pulse, precharge, strobe, done, fail;
  logic [7:0] cycles;
  logic [24:0] outputs;

  tune_controller dut (
    .clk(clk), .rst_n(rst_n), .start(start), .row_address(row_address), .column(column),
    .unit_cycles(16'(UNIT)), .precharge_cycles(16'(PRECHARGE)), .settle_cycles(16'(SETTLE)),
    .comp(comp), .row(row), .col(col), .mode(mode), .pulse(pulse), .precharge(precharge),
    .strobe(strobe), .done(done), .fail(fail), .cycles(cycles)
  );

  assign outputs = {row, col, mode, pulse, precharge, strobe, done, fail, cycles};

  always #5 clk = ~clk;

  // Behavioural cell: log of its read current moves by a step per unit of pulse width
  real log_current;
  real program_step;
  real erase_step;
  bit  stuck;
  int  width;
  int  violations;

  always @(posedge clk) begin
    if (pulse) width <= width + 1;
  end

  always @(negedge pulse) begin
    if (!stuck) begin
      if (mode == 2'b10) log_current = log_current + program_step * width / UNIT;
      else if (mode == 2'b11) log_current = log_current - erase_step * width / UNIT;
      else violations++;
    end
    width = 0;
  end

  always @(posedge strobe) begin
    comp <= #20 (log_current > $ln(TARGET));
  end

  // The column resets its latch while STROBE is low, so a late sample reads low
  always @(negedge strobe) begin
    comp <= #2 1'b0;
  end

  // Output rules during a run
  always @(posedge clk) begin
    if (rst_n && !$isunknown(mode)) begin
      if (pulse && mode[1] == 1'b0) violations++;
      if ((precharge || strobe) && mode != 2'b01) violations++;
      if (mode != 2'b00 && $countones(row) != 1) violations++;
      if (mode != 2'b00 && row != (8'd1 << row_address)) violations++;
      if (mode != 2'b00 && col != column) violations++;
    end
  end

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    start = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  // One tuning run from a given start current
  task automatic tune(input string name, input real start_current, input real ratio, input bit dead,
                      input bit expect_done);
    int clocks;
    real final_error;
    string detail;
    string outcome;
    reset_dut();
    log_current = $ln(start_current);
    program_step = PROGRAM_STEP;
    erase_step = PROGRAM_STEP * ratio;
    stuck = dead;
    width = 0;
    violations = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    clocks = 0;
    while (!done && !fail && clocks < 200000) begin
      @(posedge clk);
      clocks++;
    end
    final_error = ($exp(log_current) / TARGET - 1.0) * 100.0;
    outcome = "timeout";
    if (fail) outcome = "FAIL";
    if (done) outcome = "DONE";
    $sformat(detail, "%s after %0d cycles, final read %.3f%% from target, %0d rule violations",
             outcome, cycles, final_error, violations);
    if (expect_done)
      report(name, done && !fail && cycles <= 100 && final_error > 0.0
                   && final_error <= 100.0 * ($exp(PROGRAM_STEP) - 1.0) && violations == 0, detail);
    else
      report(name, fail && !done && cycles == 100 && violations == 0, detail);
  endtask

  // Reset leaves every output known, with MODE read and PULSE and PRECHARGE low
  task automatic reset_case();
    bit ok;
    string detail;
    start = 1'b1;
    #1 rst_n = 1'b0;
    #2;
    ok = !$isunknown(outputs)
         && mode == 2'b00 && !pulse && !precharge;
    repeat (2) @(posedge clk);
    ok &= !$isunknown(outputs)
          && mode == 2'b00 && !pulse && !precharge && !strobe && !done && !fail;
    start = 1'b0;
    #1 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    ok &= !$isunknown(outputs) && mode == 2'b00;
    $sformat(detail, "outputs %b %b %b %b %b %b %b %b %h", row, col, mode, pulse, precharge, strobe, done,
             fail, cycles);
    report("reset", ok, detail);
  endtask

  real approach_start;
  real back_off_start;

  initial begin
    $display("Tune controller testbench");
    reset_case();

    // Approach ends exactly 1.5 program steps above the target after 40 pulses
    approach_start = TARGET * $exp(PROGRAM_STEP * (1.5 - 820.0));
    // Approach overshoots 13.5 steps, so a back-off at ratio 1 ends 1.5 steps below after 5 pulses
    back_off_start = TARGET * $exp(PROGRAM_STEP * (13.5 - 820.0));

    tune("erased_0.5nA", 0.5e-9, 1.0, 1'b0, 1'b1);
    tune("approach_residual_1.5_steps_above", approach_start, 1.0, 1'b0, 1'b1);
    tune("back_off_residual_1.5_steps_below", back_off_start, 1.0, 1'b0, 1'b1);
    tune("erase_program_ratio_0.3", 0.5e-9, 0.3, 1'b0, 1'b1);
    tune("erase_program_ratio_3.3", 0.5e-9, 3.3, 1'b0, 1'b1);
    tune("start_1pA", 1e-12, 1.0, 1'b0, 1'b1);
    tune("start_1pA_ratio_0.3", 1e-12, 0.3, 1'b0, 1'b1);
    tune("start_above_target", TARGET * 1.2, 1.0, 1'b0, 1'b1);
    tune("dead_cell_fails_at_100", 0.5e-9, 1.0, 1'b1, 1'b0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "controller testbench failed");
    $finish;
  end

endmodule
