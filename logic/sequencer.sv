// =============================================================================
// sequencer.sv    bring-up steps, time-outs and status
// =============================================================================
`timescale 1ps/1ps
module sequencer #(
  parameter bit START_TRAINED = 1'b0
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       tick,
  input  logic       restart,
  input  logic       common_mode_done,
  input  logic       cal_done,
  input  logic       fll_done,
  input  logic       lock,
  input  logic       frequency_checked,
  input  logic       tap_done,
  output logic [2:0] state,
  output logic       cal_start,
  output logic       fll_start,
  output logic       fll_enable,
  output logic       loop_enable,
  output logic       tap_start,
  output logic       tap_stop,
  output logic       fll_timeout,
  output logic       no_signal,
  output logic       lock_lost,
  output logic       ready
);

  // -------------------------------------------------------------------- steps
  localparam logic [2:0] RESTART     = 3'd0;
  localparam logic [2:0] COMMON_MODE = 3'd1;
  localparam logic [2:0] CALIBRATE   = 3'd2;
  localparam logic [2:0] FREQUENCY   = 3'd3;
  localparam logic [2:0] PHASE       = 3'd4;
  localparam logic [2:0] TAPS        = 3'd5;
  localparam logic [2:0] RUN         = 3'd6;

  // time-outs in ticks
  localparam logic [6:0] FREQUENCY_TICKS = 7'd100;   // search takes 89 at most
  localparam logic [6:0] PHASE_TICKS     = 7'd10;
  localparam logic [6:0] TAPS_TICKS      = 7'd40;    // sweep of 32 codes takes 20

  localparam logic [2:0] FIRST_STEP = START_TRAINED ? PHASE : COMMON_MODE;

  logic [2:0] previous_state;
  logic [6:0] step_ticks;
  logic       trained_start;     // tap search skipped
  logic       lock_seen;         // a line is there

  // -------------------------------------------------------------- step starts
  // Ignore a block's done flag in the cycle of its start, since the flag
  // still holds the previous run's value.
  logic entering;
  assign entering    = (state != previous_state);
  assign cal_start   = entering && (state == CALIBRATE);
  assign fll_start   = entering && (state == FREQUENCY);
  assign tap_start   = entering && (state == TAPS);
  assign fll_enable  = (state == FREQUENCY);
  assign loop_enable = (state == PHASE) || (state == TAPS) || (state == RUN);
  assign tap_stop    = (state == TAPS) && !entering && (step_ticks >= TAPS_TICKS);
  assign ready       = (state == RUN);

  // --------------------------------------------------------------- step order
  // Read a time-out only after a step's first cycle, since the tick count
  // clears in it.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state          <= FIRST_STEP;
      previous_state <= FIRST_STEP;
      step_ticks     <= '0;
      trained_start  <= START_TRAINED;
      lock_seen      <= 1'b0;
      fll_timeout    <= 1'b0;
      no_signal      <= 1'b0;
      lock_lost      <= 1'b0;
    end else if (restart) begin
      state          <= RESTART;
      previous_state <= state;
      step_ticks     <= '0;
      trained_start  <= 1'b0;
      lock_seen      <= 1'b0;
      fll_timeout    <= 1'b0;
      no_signal      <= 1'b0;
      lock_lost      <= 1'b0;
    end else begin
      previous_state <= state;

      // lock low while ready
      if (ready && !lock) lock_lost <= 1'b1;

      if (entering)                         step_ticks <= '0;
      else if (tick && step_ticks != 7'h7f) step_ticks <= step_ticks + 7'd1;

      case (state)
        RESTART: state <= CALIBRATE;

        COMMON_MODE: if (common_mode_done) state <= CALIBRATE;

        CALIBRATE: if (cal_done && !cal_start) state <= FREQUENCY;

        FREQUENCY: begin
          if (fll_done && !fll_start) begin
            state <= PHASE;
          end else if (!entering && step_ticks >= FREQUENCY_TICKS) begin
            state       <= PHASE;
            fll_timeout <= 1'b1;
          end
        end

        // lock, or no signal
        PHASE: begin
          if (entering)  lock_seen <= 1'b0;
          else if (lock) lock_seen <= 1'b1;

          if (lock && (trained_start || frequency_checked)) begin
            state     <= trained_start ? RUN : TAPS;
            no_signal <= 1'b0;
          end else if (!entering && !lock && !lock_seen && step_ticks >= PHASE_TICKS) begin
            no_signal <= 1'b1;
          end
        end

        TAPS: if (tap_done && !tap_start) state <= RUN;

        default: ;
      endcase
    end
  end

endmodule
