// =============================================================================
// cdr.sv    bang-bang phase loop and lock detector
// =============================================================================
`timescale 1ps/1ps
module cdr #(
  parameter logic [20:0] INTEGRAL_INIT = 21'h100000
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [15:0] next_d,               // the word register's inputs
  input  logic [14:0] next_e,
  input  logic [15:0] word_d,
  input  logic        word_e_last,          // word_e[15]
  input  logic        enable,
  input  logic        hold,
  input  logic        frequency_good,
  input  logic        seed_load,
  input  logic [8:0]  seed_fine,
  input  logic [3:0]  proportional_gain,    // fine LSB / 4
  input  logic [7:0]  integral_gain,        // fine LSB / 4096
  input  logic        host_write_fraction,
  input  logic        host_write_whole,
  input  logic [11:0] host_data,
  output logic [8:0]  fine,
  output logic [20:0] integral,
  output logic        lock
);

  // ----------------------------------------------------------- phase detector
  // Register the vote bits beside the word, which keeps their gates off the
  // path to fine. The late bits are registered whole, since a gate after the
  // register lands on that path.
  logic [16:0] data_line;
  logic [15:0] edge_line;
  logic [15:0] early_bits, late_bits;
  logic [4:0]  late_votes, early_votes;

  assign data_line = {next_d, word_d[15]};
  assign edge_line = {next_e, word_e_last};

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      late_bits  <= '0;
      early_bits <= '0;
    end else begin
      late_bits  <= (data_line[15:0] ^ data_line[16:1]) &  (edge_line ^ data_line[15:0]);
      early_bits <= (data_line[15:0] ^ data_line[16:1]) & ~(edge_line ^ data_line[15:0]);
    end
  end

  // balanced vote count
  function automatic logic [4:0] count16(input logic [15:0] bits);
    logic [7:0][1:0] pairs;
    logic [3:0][2:0] quads;
    logic [1:0][3:0] octets;
    for (int i = 0; i < 8; i++) pairs[i]  = {1'b0, bits[2*i]}  + {1'b0, bits[2*i + 1]};
    for (int i = 0; i < 4; i++) quads[i]  = {1'b0, pairs[2*i]}  + {1'b0, pairs[2*i + 1]};
    for (int i = 0; i < 2; i++) octets[i] = {1'b0, quads[2*i]}  + {1'b0, quads[2*i + 1]};
    return {1'b0, octets[0]} + {1'b0, octets[1]};
  endfunction

  assign late_votes  = count16(late_bits);
  assign early_votes = count16(early_bits);

  // sign of late less early
  logic word_positive, word_negative;

  vote_sign votes (
    .late_bits, .early_bits,
    .positive(word_positive), .negative(word_negative)
  );

  // Hold the loop until every data slicer is seen at 0 and at 1, since a
  // silent line votes by its slicers' offsets alone.
  logic line_active;

  // -------------------------------------------------------------- loop filter
  // Every outcome of the word is worked out from the registers while the
  // votes are summed, and the word's sign only chooses among three states.
  // The integral register holds the integral that this word's fine code
  // uses, and its own outcomes are its sum with the integral gain either
  // way, saturated, so no adder follows the sign.
  typedef struct packed {
    logic [20:0] integral;
    logic [11:0] residue;
    logic [8:0]  fine;
  } loop_state;

  logic [11:0] residue;                     // sigma-delta fraction carry
  logic [21:0] integral_up;
  logic [22:0] integral_down;
  logic [20:0] integral_raised, integral_lowered, integral_written;
  logic [10:0] fraction_low;
  logic        low_carry;
  logic [5:0]  top_up [2], top_down [2], top_hold [2];   // 1024ths, signed
  logic [8:0]  whole_by_carry [10];
  logic [8:0]  whole_up_by [2], whole_down_by [2], whole_hold_by [2];
  logic [8:0]  whole_up, whole_down, whole_hold;
  logic [11:0] residue_up, residue_down, residue_hold;
  logic        loop_running;
  logic        unused_sums;
  loop_state   state_up, state_down, state_hold, state_other;
  loop_state   when_positive, when_negative, when_level, state_next;

  // whole part, DAC range
  function automatic logic [8:0] clip(input logic [10:0] whole);
    return whole[10] ? 9'd0 : whole[9] ? 9'd511 : whole[8:0];
  endfunction

  // integral, saturated at its ends
  assign integral_up      = {1'b0, integral} + {14'd0, integral_gain};
  assign integral_down    = {2'd0, integral} - {15'd0, integral_gain};
  assign integral_raised  = integral_up[21]   ? 21'h1fffff : integral_up[20:0];
  assign integral_lowered = integral_down[22] ? 21'h000000 : integral_down[20:0];
  assign integral_written = {host_write_whole    ? host_data[8:0]  : integral[20:12],
                             host_write_fraction ? host_data[11:0] : integral[11:0]};
  assign unused_sums      = ^{integral_down[21]};

  // Add the fraction's parts alone and choose the whole part by their carry
  // among the integral's whole part plus -4 to +5, so the fine code does
  // not wait for a carry through the whole part. The proportional step is a
  // whole number of 1024ths, so the fraction's low ten bits add alone. Each
  // outcome's top bits are added for both carries out of the low bits, and
  // that carry chooses between them.
  assign fraction_low = {1'b0, integral[9:0]} + {1'b0, residue[9:0]};

  always_comb begin
    for (int c = 0; c < 2; c++) begin
      top_up[c]   = {4'd0, integral[11:10]} + {4'd0, residue[11:10]} + {2'd0, proportional_gain} + 6'(c);
      top_down[c] = {4'd0, integral[11:10]} + {4'd0, residue[11:10]} - {2'd0, proportional_gain} + 6'(c);
      top_hold[c] = {4'd0, integral[11:10]} + {4'd0, residue[11:10]}                            + 6'(c);
    end
  end

  always_comb begin
    for (int k = 0; k < 10; k++)
      whole_by_carry[k] = clip({2'd0, integral[20:12]} + 11'(k) - 11'd4);
  end

  // whole part for a carry of -4 to +5
  function automatic int unsigned carry_slot(input logic [3:0] carry);
    case (carry)
      4'hc:    return 0;
      4'hd:    return 1;
      4'he:    return 2;
      4'hf:    return 3;
      4'h0:    return 4;
      4'h1:    return 5;
      4'h2:    return 6;
      4'h3:    return 7;
      4'h4:    return 8;
      default: return 9;
    endcase
  endfunction

  // The candidates are read here and not inside the function, since a
  // function that reads the module's own array leaves Icarus's continuous
  // assignments blind to the array's changes.
  always_comb begin
    for (int c = 0; c < 2; c++) begin
      whole_up_by[c]   = whole_by_carry[carry_slot(top_up[c][5:2])];
      whole_down_by[c] = whole_by_carry[carry_slot(top_down[c][5:2])];
      whole_hold_by[c] = whole_by_carry[carry_slot(top_hold[c][5:2])];
    end
  end

  // the low bits' carry chooses
  assign low_carry     = fraction_low[10];
  assign whole_up      = whole_up_by[low_carry];
  assign whole_down    = whole_down_by[low_carry];
  assign whole_hold    = whole_hold_by[low_carry];
  assign residue_up    = {top_up[low_carry][1:0],   fraction_low[9:0]};
  assign residue_down  = {top_down[low_carry][1:0], fraction_low[9:0]};
  assign residue_hold  = {top_hold[low_carry][1:0], fraction_low[9:0]};

  // outcomes
  assign state_up    = {integral_raised,  residue_up,   whole_up};
  assign state_down  = {integral_lowered, residue_down, whole_down};
  assign state_hold  = {integral,         residue_hold, whole_hold};

  // seed, host write, hold
  assign loop_running = enable && !hold && !seed_load && !host_write_fraction && !host_write_whole;
  assign state_other  = seed_load        ? {seed_fine, 12'd0, residue, seed_fine}
                      : host_write_whole ? {integral_written, residue, host_data[8:0]}
                                         : {integral_written, residue, integral[20:12]};

  // outcome for each sign
  assign when_positive = !loop_running ? state_other : line_active ? state_up   : state_hold;
  assign when_negative = !loop_running ? state_other : line_active ? state_down : state_hold;
  assign when_level    = !loop_running ? state_other : state_hold;

  // The sign is the last choice, since it arrives last.
  sign_choice #(.WIDTH($bits(loop_state))) choice (
    .positive(word_positive), .negative(word_negative),
    .when_positive, .when_negative, .when_level,
    .chosen(state_next)
  );

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      integral <= INTEGRAL_INIT;
      fine     <= INTEGRAL_INIT[20:12];
      residue  <= '0;
    end else begin
      integral <= state_next.integral;
      fine     <= state_next.fine;
      residue  <= state_next.residue;
    end
  end

  // ------------------------------------------------------------ lock detector
  localparam logic [6:0] HOLD_WORDS = 7'd64;     // twice PRBS31's longest miss

  // Judge each word one word later from registered counts, since counts and
  // rule together miss the word clock at the slow corner.
  logic [4:0] late_counted, early_counted;
  logic       counting, frequency_counted;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      late_counted      <= '0;
      early_counted     <= '0;
      counting          <= 1'b0;
      frequency_counted <= 1'b0;
    end else begin
      late_counted      <= late_votes;
      early_counted     <= early_votes;
      counting          <= enable;
      frequency_counted <= frequency_good;
    end
  end

  // slicer levels seen
  logic [3:0] one_history  [8];
  logic [3:0] zero_history [8];
  logic [3:0] word_ones, word_zeros;
  logic [3:0] ones_seen, zeros_seen;          // this word and seven before
  logic [3:0] ones_counted, zeros_counted;    // counted word and seven before

  always_comb begin
    for (int j = 0; j < 4; j++) begin
      word_ones[j]  =  (word_d[j] | word_d[j + 4] | word_d[j + 8] | word_d[j + 12]);
      word_zeros[j] = !(word_d[j] & word_d[j + 4] & word_d[j + 8] & word_d[j + 12]);
    end

    ones_seen     = word_ones;
    zeros_seen    = word_zeros;
    ones_counted  = one_history[7];
    zeros_counted = zero_history[7];
    for (int k = 0; k < 7; k++) begin
      ones_seen     = ones_seen     | one_history[k];
      zeros_seen    = zeros_seen    | zero_history[k];
      ones_counted  = ones_counted  | one_history[k];
      zeros_counted = zeros_counted | zero_history[k];
    end

    line_active = (ones_seen == 4'hf) && (zeros_seen == 4'hf);
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      for (int k = 0; k < 8; k++) begin
        one_history[k]  <= '0;
        zero_history[k] <= '0;
      end
    end else if (!enable) begin
      for (int k = 0; k < 8; k++) begin
        one_history[k]  <= '0;
        zero_history[k] <= '0;
      end
    end else begin
      one_history[0]  <= word_ones;
      zero_history[0] <= word_zeros;
      for (int k = 1; k < 8; k++) begin
        one_history[k]  <= one_history[k - 1];
        zero_history[k] <= zero_history[k - 1];
      end
    end
  end

  // eight-word window rule
  logic [4:0] late_history  [7];
  logic [4:0] early_history [7];
  logic [7:0] late_recent, early_recent;      // seven words before counted
  logic [7:0] late_window, early_window;
  logic [9:0] late_three, early_three;
  logic [3:0] words_seen;
  logic       window_good;
  logic [6:0] failed_words;

  // 128 votes at most
  assign late_window  = late_recent  + {3'd0, late_counted};
  assign early_window = early_recent + {3'd0, early_counted};
  assign late_three   = {1'b0, late_window, 1'b0}  + {2'd0, late_window};
  assign early_three  = {1'b0, early_window, 1'b0} + {2'd0, early_window};

  assign window_good = (words_seen >= 4'd7)
                    && (ones_counted == 4'hf) && (zeros_counted == 4'hf)
                    && ({1'b0, late_window} + {1'b0, early_window} >= 9'd32)
                    && ({2'd0, late_window}  <= early_three)
                    && ({2'd0, early_window} <= late_three);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      for (int k = 0; k < 7; k++) begin
        late_history[k]  <= '0;
        early_history[k] <= '0;
      end
      late_recent  <= '0;
      early_recent <= '0;
      words_seen   <= '0;
      failed_words <= '0;
      lock         <= 1'b0;
    end else if (!counting) begin
      for (int k = 0; k < 7; k++) begin
        late_history[k]  <= '0;
        early_history[k] <= '0;
      end
      late_recent  <= '0;
      early_recent <= '0;
      words_seen   <= '0;
      failed_words <= '0;
      lock         <= 1'b0;
    end else begin
      late_history[0]  <= late_counted;
      early_history[0] <= early_counted;
      for (int k = 1; k < 7; k++) begin
        late_history[k]  <= late_history[k - 1];
        early_history[k] <= early_history[k - 1];
      end
      late_recent  <= late_window  - {3'd0, late_history[6]};
      early_recent <= early_window - {3'd0, early_history[6]};
      if (words_seen != 4'd8) words_seen <= words_seen + 4'd1;

      // set, hold and drop
      if (!lock) begin
        failed_words <= '0;
        if (window_good && frequency_counted) lock <= 1'b1;
      end else if (!frequency_counted || (failed_words == HOLD_WORDS - 7'd1 && !window_good)) begin
        failed_words <= '0;
        lock         <= 1'b0;
      end else begin
        failed_words <= window_good ? 7'd0 : failed_words + 7'd1;
      end
    end
  end

endmodule
