// Cell tuning controller
// The time scale matches the d_cosim wrapper, whose shim ticks at the finest precision in the image.
`timescale 1us / 1us

module tune_controller #(
  parameter int MAX_CYCLES = 100,
  parameter int SETUP_CYCLES = 2,
  parameter int STROBE_CYCLES = 2,
  parameter int TIMER_WIDTH = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [2:0]             row_address,
  input  logic                   column,
  input  logic [TIMER_WIDTH-1:0] unit_cycles,
  input  logic [TIMER_WIDTH-1:0] precharge_cycles,
  input  logic [TIMER_WIDTH-1:0] settle_cycles,
  input  logic                   comp,
  output logic [7:0]             row,
  output logic                   col,
  output logic [1:0]             mode,
  output logic                   pulse,
  output logic                   precharge,
  output logic                   strobe,
  output logic                   done,
  output logic                   fail,
  output logic [7:0]             cycles
);

  localparam logic [1:0] MODE_READ    = 2'b00;
  localparam logic [1:0] MODE_VERIFY  = 2'b01;
  localparam logic [1:0] MODE_PROGRAM = 2'b10;
  localparam logic [1:0] MODE_ERASE   = 2'b11;

  typedef enum logic [3:0] {
    IDLE,
    PULSE_SETUP,
    PULSE_ON,
    PULSE_HOLD,
    VERIFY_PRECHARGE,
    VERIFY_SETTLE,
    VERIFY_STROBE,
    VERIFY_WAIT,
    DECIDE,
    FINISHED
  } state_t;

  typedef enum logic [1:0] {
    APPROACH,
    BACK_OFF,
    FINISH
  } phase_t;

  state_t state;
  phase_t phase;
  logic [7:0] code;
  logic [7:0] units_left;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0] address;
  logic comp_meta, comp_sync;

  // COMP comes from an asynchronous latch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comp_meta <= 1'b0;
      comp_sync <= 1'b0;
    end else begin
      comp_meta <= comp;
      comp_sync <= comp_meta;
    end
  end

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      phase      <= APPROACH;
      code       <= '0;
      units_left <= '0;
      timer      <= '0;
      address    <= '0;
      col        <= 1'b0;
      mode       <= MODE_READ;
      pulse      <= 1'b0;
      precharge  <= 1'b0;
      strobe     <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      cycles     <= '0;
    end else begin
      case (state)
        IDLE, FINISHED: begin
          mode      <= MODE_READ;
          pulse     <= 1'b0;
          precharge <= 1'b0;
          strobe    <= 1'b0;
          if (start) begin
            address <= row_address;
            col     <= column;
            phase   <= APPROACH;
            code    <= '0;
            cycles  <= '0;
            done    <= 1'b0;
            fail    <= 1'b0;
            mode    <= MODE_PROGRAM;
            timer   <= TIMER_WIDTH'(SETUP_CYCLES);
            state   <= PULSE_SETUP;
          end
        end

        // Levels settle before and after every pulse
        PULSE_SETUP: begin
          if (timer <= 1) begin
            pulse      <= 1'b1;
            units_left <= code + 8'd1;
            timer      <= unit_cycles;
            state      <= PULSE_ON;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // Width is (code + 1) units
        PULSE_ON: begin
          if (timer <= 1) begin
            if (units_left <= 1) begin
              pulse <= 1'b0;
              timer <= TIMER_WIDTH'(SETUP_CYCLES);
              state <= PULSE_HOLD;
            end else begin
              units_left <= units_left - 1'b1;
              timer      <= unit_cycles;
            end
          end else begin
            timer <= timer - 1'b1;
          end
        end

        PULSE_HOLD: begin
          if (timer <= 1) begin
            mode      <= MODE_VERIFY;
            precharge <= 1'b1;
            timer     <= precharge_cycles;
            state     <= VERIFY_PRECHARGE;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        VERIFY_PRECHARGE: begin
          if (timer <= 1) begin
            precharge <= 1'b0;
            timer     <= settle_cycles;
            state     <= VERIFY_SETTLE;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        VERIFY_SETTLE: begin
          if (timer <= 1) begin
            strobe <= 1'b1;
            timer  <= TIMER_WIDTH'(STROBE_CYCLES);
            state  <= VERIFY_STROBE;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // STROBE stays high until DECIDE, because the column clears COMP when it falls
        VERIFY_STROBE: begin
          if (timer <= 1) begin
            timer  <= 2;
            state  <= VERIFY_WAIT;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // Two more clocks carry COMP through the synchronizer
        VERIFY_WAIT: begin
          if (timer <= 1) begin
            state <= DECIDE;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // COMP is sampled on the edge that ends verify
        DECIDE: begin
          cycles <= cycles + 1'b1;
          strobe <= 1'b0;
          if (phase == FINISH && comp_sync) begin
            done  <= 1'b1;
            mode  <= MODE_READ;
            state <= FINISHED;
          end else if (cycles + 1 >= MAX_CYCLES) begin
            fail  <= 1'b1;
            mode  <= MODE_READ;
            state <= FINISHED;
          end else begin
            case (phase)
              APPROACH: begin
                if (comp_sync) begin
                  phase <= BACK_OFF;
                  code  <= '0;
                end else begin
                  code <= code + 1'b1;
                end
              end
              BACK_OFF: begin
                if (!comp_sync) begin
                  phase <= FINISH;
                  code  <= '0;
                end else begin
                  code <= code + 1'b1;
                end
              end
              default: code <= '0;
            endcase
            mode  <= next_mode(phase, comp_sync);
            timer <= TIMER_WIDTH'(SETUP_CYCLES);
            state <= PULSE_SETUP;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Polarity of the next pulse
  function automatic logic [1:0] next_mode(input phase_t current, input logic above);
    case (current)
      APPROACH: next_mode = above ? MODE_ERASE : MODE_PROGRAM;
      BACK_OFF: next_mode = above ? MODE_ERASE : MODE_PROGRAM;
      default:  next_mode = MODE_PROGRAM;
    endcase
  endfunction

  // Selected row
  always_comb begin
    row = '0;
    if (state != IDLE)
      row[address] = 1'b1;
  end

endmodule
