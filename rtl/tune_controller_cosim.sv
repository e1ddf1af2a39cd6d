// Tune controller for d_cosim
`timescale 1us / 1us

// One input and one output vector, because d_cosim maps ports by position. The clock runs here, so
// only output edges reach the analog solver. The 1 us time unit is deliberate: the Icarus shim cannot
// go back in time, and ngspice rejects an analog step after it has advanced the digital side past a clock
// edge. A rejection within one tick is harmless, because the outputs change only on clock edges, so the
// tick bounds the analog step that the transient may take. The clock period is two ticks.
module tune_controller_cosim #(
  parameter int HALF_PERIOD = 1,
  parameter int UNIT_CYCLES = 1,
  parameter int PRECHARGE_CYCLES = 1,
  parameter int SETTLE_CYCLES = 9,
  parameter int SETUP_CYCLES = 1,
  parameter int STROBE_CYCLES = 1
) (
  input  logic [6:0]  control,
  output logic [23:0] status
);

  logic clk = 1'b0;
  logic [7:0] row;
  logic col;
  logic [1:0] mode;
  logic pulse, precharge, strobe, done, fail;
  logic [7:0] cycles;

  always #(HALF_PERIOD) clk = ~clk;

  // control is {column, row_address[2:0], comp, start, rst_n}
  tune_controller #(
    .SETUP_CYCLES(SETUP_CYCLES),
    .STROBE_CYCLES(STROBE_CYCLES)
  ) controller (
    .clk(clk),
    .rst_n(control[0]),
    .start(control[1]),
    .comp(control[2]),
    .row_address(control[5:3]),
    .column(control[6]),
    .unit_cycles(16'(UNIT_CYCLES)),
    .precharge_cycles(16'(PRECHARGE_CYCLES)),
    .settle_cycles(16'(SETTLE_CYCLES)),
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

  assign status = {cycles, fail, done, strobe, precharge, pulse, mode, col, row};

endmodule
