// Tune controller harness for the column model
// The clock runs here, so cocotb wakes only on the controller's PULSE, STROBE and MODE edges. The time unit
// is the 1 us of the d_cosim wrapper. The finer precision lets COMP follow STROBE by less than a tick.
`timescale 1us / 1ns

module tune_harness #(
  parameter int HALF_PERIOD = 0,
  parameter int UNIT_CYCLES = 0,
  parameter int PRECHARGE_CYCLES = 0,
  parameter int SETTLE_CYCLES = 0,
  parameter int SETUP_CYCLES = 0,
  parameter int STROBE_CYCLES = 0
) (
  input  logic       rst_n,
  input  logic       start,
  input  logic [2:0] row_address,
  input  logic       column,
  input  logic       comp,
  output logic       clk,
  output logic [7:0] row,
  output logic       col,
  output logic [1:0] mode,
  output logic       pulse,
  output logic       precharge,
  output logic       strobe,
  output logic       done,
  output logic       fail,
  output logic [7:0] cycles
);

  // Timing comes from the tune bench's settings, never from these defaults
  initial begin
    if (HALF_PERIOD < 1 || UNIT_CYCLES < 1 || PRECHARGE_CYCLES < 1 || SETTLE_CYCLES < 1 || SETUP_CYCLES < 1
        || STROBE_CYCLES < 1)
      $fatal(1, "tune_harness: every timing parameter must be set from the tune bench's settings");
  end

  initial clk = 1'b0;
  always #(HALF_PERIOD) clk = ~clk;

  tune_controller #(
    .SETUP_CYCLES(SETUP_CYCLES),
    .STROBE_CYCLES(STROBE_CYCLES)
  ) controller (
    .clk(clk),
    .rst_n(rst_n),
    .start(start),
    .row_address(row_address),
    .column(column),
    .unit_cycles(16'(UNIT_CYCLES)),
    .precharge_cycles(16'(PRECHARGE_CYCLES)),
    .settle_cycles(16'(SETTLE_CYCLES)),
    .comp(comp),
    .row(row),
    .col(col),
    .mode(mode),
    .pulse(pulse),
    .precharge(precharge),
    .strobe(strobe),
    .done(done),
    .fail(fail),
    .cycles(cycles)
  );

  tune_rules rules (.*);

endmodule

// Output rules of the tuning controller
// Each counter holds the clocks on which its rule was broken. The outputs are sampled on the falling edge,
// half a clock after they change, from the first time reset is asserted.
module tune_rules (
  input logic       clk,
  input logic       rst_n,
  input logic       start,
  input logic [2:0] row_address,
  input logic       column,
  input logic [7:0] row,
  input logic       col,
  input logic [1:0] mode,
  input logic       pulse,
  input logic       precharge,
  input logic       strobe,
  input logic       done,
  input logic       fail,
  input logic [7:0] cycles
);

  localparam logic [1:0] MODE_READ = 2'b00;
  localparam logic [1:0] MODE_VERIFY = 2'b01;

  logic [31:0] pulse_mode = '0;
  logic [31:0] verify_only = '0;
  logic [31:0] row_select = '0;
  logic [31:0] column_select = '0;
  logic [31:0] reset_state = '0;
  logic [31:0] unknown = '0;
  logic idle = 1'b0;
  logic [24:0] outputs;

  // Icarus 13 gives $isunknown of a concatenation as 1, so the outputs are gathered into one vector first
  assign outputs = {row, col, mode, pulse, precharge, strobe, done, fail, cycles};

  // From reset until the controller takes the first START it rests in read
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) idle <= 1'b1;
    else if (start === 1'b1) idle <= 1'b0;
  end

  always @(negedge clk) begin
    if (rst_n === 1'b0 || (rst_n === 1'b1 && idle)) begin
      if (mode !== MODE_READ || pulse !== 1'b0 || precharge !== 1'b0 || strobe !== 1'b0) reset_state <= reset_state + 1;
    end
    if (rst_n === 1'b1) begin
      if ($isunknown(outputs)) unknown <= unknown + 1;
      if (pulse === 1'b1 && mode[1] !== 1'b1) pulse_mode <= pulse_mode + 1;
      if ((precharge === 1'b1 || strobe === 1'b1) && mode !== MODE_VERIFY) verify_only <= verify_only + 1;
      if (mode !== MODE_READ && row !== 8'd1 << row_address) row_select <= row_select + 1;
      if (mode !== MODE_READ && col !== column) column_select <= column_select + 1;
    end
  end

endmodule
