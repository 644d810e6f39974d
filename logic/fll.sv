// =============================================================================
// fll.sv    band and fine search against the reference clock
// =============================================================================
`timescale 1ps/1ps
module fll #(
  parameter logic [2:0] BAND_INIT = 3'd0
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic        enable,
  input  logic        tick,
  input  logic        host_write,
  input  logic [2:0]  host_band,
  output logic [2:0]  band,
  output logic [8:0]  fine,
  output logic        active,
  output logic        done,
  output logic        out_of_range,
  output logic [11:0] count
);

  // windows in ticks
  localparam logic [2:0]  BAND_TICKS  = 3'd1;     // 2 ticks, 256 cycles
  localparam logic [2:0]  FINE_TICKS  = 3'd7;     // 8 ticks, 1024 cycles
  localparam logic [11:0] BAND_TARGET = 12'd256;
  localparam logic [11:0] FINE_TARGET = 12'd1024;

  localparam logic [1:0] IDLE  = 2'd0;
  localparam logic [1:0] ALIGN = 2'd1;
  localparam logic [1:0] BANDS = 2'd2;
  localparam logic [1:0] FINES = 2'd3;

  // ----------------------------------------------------------------- counters
  logic [1:0]  state;
  logic [11:0] cycle_count;
  logic [2:0]  window_ticks;
  logic [11:0] previous_count;
  logic [8:0]  result, trial_bit;

  logic        window_end;
  logic [8:0]  result_next;
  logic        take_lower;

  assign window_end  = tick && (window_ticks == ((state == BANDS) ? BAND_TICKS : FINE_TICKS));
  assign result_next = (cycle_count < FINE_TARGET) ? fine : result;

  // lower band nearer target
  assign take_lower  = (band != 3'd0) && (cycle_count >= BAND_TARGET)
                     && ({1'b0, previous_count} + {1'b0, cycle_count} > {BAND_TARGET, 1'b0});

  // ------------------------------------------------------------------- search
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state          <= IDLE;
      band           <= BAND_INIT;
      fine           <= 9'd256;
      cycle_count    <= '0;
      window_ticks   <= '0;
      previous_count <= '0;
      result         <= '0;
      trial_bit      <= '0;
      count          <= '0;
      done           <= 1'b0;
      out_of_range   <= 1'b0;
    end else if (start) begin
      state        <= ALIGN;
      band         <= 3'd0;
      fine         <= 9'd256;
      done         <= 1'b0;
      out_of_range <= 1'b0;
    end else if (!enable) begin
      state <= IDLE;
      if (host_write) band <= host_band;
    end else begin
      case (state)
        ALIGN: begin
          if (tick) begin
            state        <= BANDS;
            window_ticks <= '0;
            cycle_count  <= 12'd1;
          end
        end

        BANDS, FINES: begin
          if (tick) window_ticks <= window_ticks + 3'd1;
          if (cycle_count != 12'hfff) cycle_count <= cycle_count + 12'd1;

          if (window_end) begin
            window_ticks <= '0;
            cycle_count  <= 12'd1;
            count        <= cycle_count;

            // band step, fine at mid range
            if (state == BANDS) begin
              if (cycle_count >= BAND_TARGET || band == 3'd7) begin
                if (take_lower) band <= band - 3'd1;
                state     <= FINES;
                fine      <= 9'd256;
                result    <= '0;
                trial_bit <= 9'd256;
              end else begin
                previous_count <= cycle_count;
                band           <= band + 3'd1;
              end

            // fine binary search, largest code below 500 MHz
            end else begin
              result <= result_next;
              if (trial_bit == 9'd1) begin
                fine         <= result_next;
                state        <= IDLE;
                done         <= 1'b1;
                out_of_range <= (result_next == 9'd0) || (result_next == 9'd511);
              end else begin
                trial_bit <= trial_bit >> 1;
                fine      <= result_next | (trial_bit >> 1);
              end
            end
          end
        end

        default: ;
      endcase
    end
  end

  assign active = (state != IDLE);

endmodule
