// Tune controller reset test
// Every input starts unknown. Reset is asserted first with the clock unknown, then held over four clocks
// with every other input unknown, then released with START low while ROW_ADDRESS, COLUMN, COMP and the
// three timing inputs stay unknown. They are legal unknowns in idle, because the controller reads them
// only after a START. START is not, because the controller reads it on every clock in idle.
`timescale 1us / 1ns

module reset_test;

  logic clk;
  logic rst_n;
  logic start;
  logic [2:0] row_address;
  logic column;
  logic comp;
  logic [15:0] unit_cycles;
  logic [15:0] precharge_cycles;
  logic [15:0] settle_cycles;
  logic [7:0] row;
  logic col;
  logic [1:0] mode;
  logic pulse, precharge, strobe, done, fail;
  logic [7:0] cycles;
  logic [24:0] outputs;

  tune_controller dut (
    .clk(clk), .rst_n(rst_n), .start(start), .row_address(row_address), .column(column),
    .unit_cycles(unit_cycles), .precharge_cycles(precharge_cycles), .settle_cycles(settle_cycles),
    .comp(comp), .row(row), .col(col), .mode(mode), .pulse(pulse), .precharge(precharge),
    .strobe(strobe), .done(done), .fail(fail), .cycles(cycles)
  );

  assign outputs = {row, col, mode, pulse, precharge, strobe, done, fail, cycles};

  logic [24:0] unknown_seen = '0;
  int checks = 0;
  int level_errors = 0;

  // One look at the outputs
  task automatic check(input string phase);
    logic [24:0] unknown;
    for (int bit_index = 0; bit_index < 25; bit_index++)
      unknown[bit_index] = $isunknown(outputs[bit_index]);
    unknown_seen |= unknown;
    checks++;
    if (mode !== 2'b00 || pulse !== 1'b0 || precharge !== 1'b0 || strobe !== 1'b0) level_errors++;
    $display("%8.1f us  %-40s  row %b col %b mode %b pulse %b precharge %b strobe %b done %b fail %b cycles %b, %0d unknown",
             $realtime, phase, row, col, mode, pulse, precharge, strobe, done, fail, cycles, $countones(unknown));
  endtask

  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    start = 1'bx;
    row_address = 'x;
    column = 1'bx;
    comp = 1'bx;
    unit_cycles = 'x;
    precharge_cycles = 'x;
    settle_cycles = 'x;
    $display("Tune controller reset test");

    // Reset with the clock unknown
    #1 rst_n = 1'b0;
    #1 check("reset asserted, clock unknown");

    // Reset held over four clocks
    clk = 1'b0;
    repeat (4) begin
      #1 clk = 1'b1;
      #0.5 check("reset held, clock running");
      #0.5 clk = 1'b0;
    end

    // Release with START low and the other inputs unknown
    start = 1'b0;
    #0.5 rst_n = 1'b1;
    repeat (4) begin
      #0.5 clk = 1'b1;
      #0.5 check("released, START low, others unknown");
      #1 clk = 1'b0;
    end

    $display("%0d looks at the outputs, %0d with MODE not read or PULSE, PRECHARGE or STROBE high", checks,
             level_errors);
    $display("output bits unknown at any look: %b", unknown_seen);
    $display("reset_level_errors = %0d", level_errors);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
