// =============================================================================
// termcal.sv    termination code search on the replica comparator
// =============================================================================
`timescale 1ps/1ps
module termcal #(
  parameter logic [4:0] CODE_INIT = 5'd16
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       tick,
  input  logic       cal_q,          // 1: code should rise
  input  logic       host_write,
  input  logic [4:0] host_code,
  output logic [4:0] term,
  output logic       cal_clk,
  output logic       done,
  output logic       timeout
);

  localparam int BRACKET_TICKS = 20;   // 20.5 us

  localparam logic [1:0] IDLE    = 2'd0;
  localparam logic [1:0] SEARCH  = 2'd1;
  localparam logic [1:0] BRACKET = 2'd2;

  // -------------------------------------------------------------------- state
  logic [1:0] state;
  logic [2:0] phase;
  logic [4:0] code, result, trial_bit;
  logic [4:0] last_code;
  logic       last_sign;
  logic [4:0] tick_count;

  // --------------------------------------------------------- comparator clock
  // decided on fall, read on rise
  logic sample;
  assign cal_clk = phase[2];
  assign sample  = (state != IDLE) && (phase == 3'd3);

  // ---------------------------------------------------------------- walk step
  function automatic logic [4:0] step(input logic [4:0] from, input logic up);
    if (up) return (from == 5'd31) ? from : from + 5'd1;
    else    return (from == 5'd0)  ? from : from - 5'd1;
  endfunction

  logic [4:0] result_next;
  assign result_next = cal_q ? code : result;

  // ------------------------------------------------------------------- search
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state      <= IDLE;
      phase      <= '0;
      code       <= CODE_INIT;
      result     <= '0;
      trial_bit  <= '0;
      last_code  <= '0;
      last_sign  <= 1'b0;
      tick_count <= '0;
      done       <= 1'b0;
      timeout    <= 1'b0;
    end else if (start) begin
      state      <= SEARCH;
      phase      <= 3'd4;
      code       <= 5'd16;
      result     <= '0;
      trial_bit  <= 5'd16;
      tick_count <= '0;
      done       <= 1'b0;
      timeout    <= 1'b0;
    end else begin
      if (state != IDLE) phase <= phase + 3'd1;
      else               phase <= '0;

      // binary search, largest code with cal_q high
      if (state == SEARCH && sample) begin
        result <= result_next;
        if (trial_bit == 5'd1) begin
          state     <= BRACKET;
          last_code <= code;
          last_sign <= cal_q;
          code      <= step(code, cal_q);
        end else begin
          trial_bit <= trial_bit >> 1;
          code      <= result_next | (trial_bit >> 1);
        end
      end

      // bracket check, walking toward the sign change
      if (state == BRACKET) begin
        if (sample) begin
          if (code != last_code && cal_q != last_sign) begin
            code  <= cal_q ? last_code : code;
            state <= IDLE;
            done  <= 1'b1;
          end else begin
            last_code <= code;
            last_sign <= cal_q;
            code      <= step(code, cal_q);
          end
        end

        // bracket time-out
        if (tick) begin
          tick_count <= tick_count + 5'd1;
          if (tick_count == 5'(BRACKET_TICKS - 1)) begin
            state   <= IDLE;
            done    <= 1'b1;
            timeout <= 1'b1;
          end
        end
      end

      if (host_write) code <= host_code;
    end
  end

  assign term = code;

endmodule
