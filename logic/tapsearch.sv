// =============================================================================
// tapsearch.sv    tap 1 sweep for the error-free range
// =============================================================================
`timescale 1ps/1ps
module tapsearch #(
  parameter logic [4:0] TAP1_INIT = 5'd16
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       stop,
  input  logic [4:0] errors,          // last word's checker errors
  input  logic [4:0] range_low,
  input  logic [4:0] range_high,
  input  logic       host_write,
  input  logic [4:0] host_code,
  output logic [4:0] tap1,
  output logic [4:0] found_low,
  output logic [4:0] found_high,
  output logic       done,
  output logic       fail,
  output logic       at_edge
);

  localparam logic [6:0] SETTLE_WORDS = 7'd16;    // 256 bits
  localparam logic [6:0] COUNT_WORDS  = 7'd64;    // 1024 bits
  localparam logic [6:0] APPLY_WORDS  = 7'd127;   // phase loop re-centred

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] COUNT  = 3'd2;
  localparam logic [2:0] FINISH = 3'd3;
  localparam logic [2:0] APPLY  = 3'd4;

  // -------------------------------------------------------------------- state
  logic [2:0]  state;
  logic [6:0]  word_count;
  logic [10:0] code_errors;
  logic [10:0] fewest_errors;
  logic [4:0]  fewest_code;
  logic [4:0]  run_start, best_start;
  logic [5:0]  run_length, best_length;     // up to 32 codes
  logic        best_found;

  // ------------------------------------------------------------- run tracking
  logic [10:0] errors_total;
  logic        code_saturated, code_clean, fewer_errors;
  logic [11:0] errors_room;
  logic [4:0]  run_start_next;
  logic [5:0]  run_length_next;
  logic [4:0]  best_end;

  assign code_saturated  = (code_errors > 11'd2047 - 11'd16);
  assign errors_total    = code_saturated ? 11'd2047 : code_errors + {6'd0, errors};
  assign code_clean      = !code_saturated && (code_errors == 11'd0) && (errors == 5'd0);

  // Compare the word's errors with the room below the fewest so far, taken
  // from registers, which keeps the sum off the path.
  assign errors_room     = {1'b0, fewest_errors} - {1'b0, code_errors};
  assign fewer_errors    = !code_saturated && !errors_room[11]
                        && ((errors_room > 12'd31) || ({7'd0, errors} < errors_room));
  assign run_start_next  = (run_length == 6'd0) ? tap1 : run_start;
  assign run_length_next = run_length + 6'd1;
  assign best_end        = best_start + best_length[4:0] - 5'd1;

  // -------------------------------------------------------------------- sweep
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state         <= IDLE;
      tap1          <= TAP1_INIT;
      word_count    <= '0;
      code_errors   <= '0;
      fewest_errors <= '1;
      fewest_code   <= '0;
      run_start     <= '0;
      run_length    <= '0;
      best_start    <= '0;
      best_length   <= '0;
      best_found    <= 1'b0;
      found_low     <= '0;
      found_high    <= '0;
      done          <= 1'b0;
      fail          <= 1'b0;
      at_edge       <= 1'b0;
    end else if (start) begin
      state         <= SETTLE;
      tap1          <= range_low;
      word_count    <= '0;
      code_errors   <= '0;
      fewest_errors <= '1;
      fewest_code   <= range_low;
      run_length    <= '0;
      best_length   <= '0;
      best_found    <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      at_edge       <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          word_count <= word_count + 7'd1;
          if (word_count == SETTLE_WORDS - 7'd1) begin
            state      <= COUNT;
            word_count <= '0;
          end
          if (stop) state <= FINISH;
        end

        COUNT: begin
          word_count  <= word_count + 7'd1;
          code_errors <= errors_total;
          if (word_count == COUNT_WORDS - 7'd1) begin
            word_count  <= '0;
            code_errors <= '0;

            // fewest errors, first code on a tie
            if (fewer_errors) begin
              fewest_errors <= errors_total;
              fewest_code   <= tap1;
            end

            // longest error-free run, first on a tie
            if (code_clean) begin
              run_start  <= run_start_next;
              run_length <= run_length_next;
              if (run_length_next > best_length) begin
                best_start  <= run_start_next;
                best_length <= run_length_next;
                best_found  <= 1'b1;
              end
            end else begin
              run_length <= '0;
            end

            if (tap1 >= range_high || stop) begin
              state <= FINISH;
            end else begin
              state <= SETTLE;
              tap1  <= tap1 + 5'd1;
            end
          end else if (stop) begin
            state <= FINISH;
          end
        end

        // centre of the range, upper middle code on an even length
        FINISH: begin
          state      <= APPLY;
          word_count <= '0;
          if (best_found) begin
            tap1       <= best_start + best_length[5:1];
            found_low  <= best_start;
            found_high <= best_end;
            at_edge    <= (best_start == range_low) || (best_end == range_high);
          end else begin
            tap1       <= fewest_code;
            found_low  <= '0;
            found_high <= '0;
            fail       <= 1'b1;
          end
        end

        // settle on chosen code
        APPLY: begin
          word_count <= word_count + 7'd1;
          if (word_count == APPLY_WORDS - 7'd1) begin
            state <= IDLE;
            done  <= 1'b1;
          end
        end

        default: begin
          if (host_write) tap1 <= host_code;
        end
      endcase
    end
  end

endmodule
