// =============================================================================
// cdr.sv    bang-bang phase loop and lock detector
// =============================================================================
`timescale 1ps/1ps
module cdr #(
  parameter logic [20:0] INTEGRAL_INIT = 21'h100000
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [15:0] word_d,
  input  logic [15:0] word_e,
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
  // Votes come only where data bits differ. An edge bit equal to the earlier
  // data bit means the clock is early.
  logic        previous_d, previous_e;
  logic [16:0] data_line;
  logic [15:0] edge_line;
  logic [15:0] transition, early_bits, late_bits;
  logic [4:0]  late_votes, early_votes;
  logic        move_up, move_down;

  assign data_line  = {word_d, previous_d};
  assign edge_line  = {word_e[14:0], previous_e};
  assign transition = data_line[15:0] ^ data_line[16:1];
  assign early_bits = transition & ~(edge_line ^ data_line[15:0]);
  assign late_bits  = transition &  (edge_line ^ data_line[15:0]);

  // Counts and weighted sums over the sixteen positions are balanced trees:
  // a running count is sixteen adders deep and misses the word clock at the
  // slow corner.
  function automatic logic [4:0] count16(input logic [15:0] bits);
    logic [7:0][1:0] pairs;
    logic [3:0][2:0] quads;
    logic [1:0][3:0] octets;
    for (int i = 0; i < 8; i++) pairs[i]  = {1'b0, bits[2*i]}  + {1'b0, bits[2*i + 1]};
    for (int i = 0; i < 4; i++) quads[i]  = {1'b0, pairs[2*i]}  + {1'b0, pairs[2*i + 1]};
    for (int i = 0; i < 2; i++) octets[i] = {1'b0, quads[2*i]}  + {1'b0, quads[2*i + 1]};
    return {1'b0, octets[0]} + {1'b0, octets[1]};
  endfunction

  // weight times the heavy bits less the light bits, summed by groups of four
  function automatic logic [6:0] weigh16(input logic [15:0] heavy, input logic [15:0] light,
                                         input logic [1:0]  weight);
    logic [3:0][5:0] groups;     // sign-extended by one bit
    logic [5:0]      group;
    logic [6:0]      lower, upper;
    for (int g = 0; g < 4; g++) begin
      group = '0;
      for (int i = 0; i < 4; i++)
        group = group + (heavy[4*g + i] ? {4'd0, weight} : 6'd0) - {5'd0, light[4*g + i]};
      groups[g] = group;
    end
    lower = {groups[0][5], groups[0]} + {groups[1][5], groups[1]};
    upper = {groups[2][5], groups[2]} + {groups[3][5], groups[3]};
    return lower + upper;
  endfunction

  assign late_votes  = count16(late_bits);
  assign early_votes = count16(early_bits);

  // The loop moves on the sign of late less early votes, summed over the
  // positions rather than from the two counts, which keeps the compare of
  // the counts off the path to fine.
  logic [6:0] vote_balance;    // -16 to 16

  assign vote_balance = weigh16(late_bits, early_bits, 2'd1);

  // A silent line votes by its slicers' offsets alone, so the loop holds
  // until every data slicer has been seen at 0 and at 1 in eight words.
  logic line_active;

  assign move_up   = line_active && !vote_balance[6] && (vote_balance != 7'd0);
  assign move_down = line_active &&  vote_balance[6];

  // -------------------------------------------------------------- loop filter
  // The three outcomes of a word (up, down, hold) are worked out from the
  // registers alone and the votes only choose among them, so that the path
  // from the word to fine fits one word clock.
  typedef struct packed {
    logic [20:0] integral;
    logic [11:0] residue;
    logic [8:0]  fine;
  } filter_state;

  function automatic filter_state filter_outcome(
    input logic        up,
    input logic        down,
    input logic [20:0] integral_now,
    input logic [11:0] residue_now,
    input logic [7:0]  integral_step_size,
    input logic [3:0]  proportional_step_size
  );
    logic [21:0] integral_step, integral_sum;
    logic [22:0] proportional_step, integral_end, direct_total, end_total, total;
    logic [10:0] code_sum;
    filter_state outcome;

    integral_step     = up   ?  {14'd0, integral_step_size}
                      : down ? -{14'd0, integral_step_size} : 22'd0;
    proportional_step = up   ?  {9'd0, proportional_step_size, 10'd0}
                      : down ? -{9'd0, proportional_step_size, 10'd0} : 23'd0;
    integral_sum      = {1'b0, integral_now} + integral_step;

    // saturate at both ends
    outcome.integral = !integral_sum[21] ? integral_sum[20:0]
                     : up ? 21'h1fffff : 21'h000000;

    // The command carries 12 fraction bits, the proportional step two of
    // them. The fraction reaches the DAC as a first-order sigma-delta carry,
    // since a truncated integral holds the code a whole LSB off for many
    // words at a time. The integral, the proportional step and the carried
    // fraction are added in one sum, once for each end of the saturation.
    integral_end = up ? 23'h1fffff : 23'd0;
    direct_total = {2'b00, integral_now} + {integral_step[21], integral_step}
                 + proportional_step + {11'd0, residue_now};
    end_total    = integral_end + proportional_step + {11'd0, residue_now};
    total        = integral_sum[21] ? end_total : direct_total;

    outcome.residue = total[11:0];
    code_sum        = total[22:12];
    outcome.fine    = code_sum[10] ? 9'd0 : code_sum[9] ? 9'd511 : code_sum[8:0];
    return outcome;
  endfunction

  logic [11:0] residue;
  filter_state step_up, step_down, step_hold, step_chosen;

  assign step_up     = filter_outcome(1'b1, 1'b0, integral, residue, integral_gain, proportional_gain);
  assign step_down   = filter_outcome(1'b0, 1'b1, integral, residue, integral_gain, proportional_gain);
  assign step_hold   = filter_outcome(1'b0, 1'b0, integral, residue, integral_gain, proportional_gain);
  assign step_chosen = move_up ? step_up : move_down ? step_down : step_hold;

  // One register from the word to fine, since the loop's latency sets its
  // dither.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      previous_d <= 1'b0;
      previous_e <= 1'b0;
      integral   <= INTEGRAL_INIT;
      fine       <= INTEGRAL_INIT[20:12];
      residue    <= '0;
    end else begin
      previous_d <= word_d[15];
      previous_e <= word_e[15];

      if (seed_load) begin
        integral <= {seed_fine, 12'd0};
        fine     <= seed_fine;
      end else if (host_write_fraction || host_write_whole) begin
        if (host_write_whole)    integral[20:12] <= host_data[8:0];
        if (host_write_fraction) integral[11:0]  <= host_data[11:0];
        fine <= host_write_whole ? host_data[8:0] : integral[20:12];
      end else if (enable && !hold) begin
        integral <= step_chosen.integral;
        fine     <= step_chosen.fine;
        residue  <= step_chosen.residue;
      end else begin
        fine     <= integral[20:12];
      end
    end
  end

  // ------------------------------------------------------------ lock detector
  // Lock needs eight words in a row with at least 32 transitions, neither
  // vote above three quarters, and each of the four data slicers seen at 0
  // and at 1. A silent line whose slicer offsets pair up then cannot pass.
  // Lock also needs the frequency verdict, and drops when it fails or when
  // the eight-word rule fails for HOLD_WORDS words in a row. On a good lock
  // PRBS31 at 300 ppm failed it 16 words in a row, never 32, in 10^7 bits.
  localparam logic [6:0] HOLD_WORDS = 7'd64;     // twice PRBS31's bound

  logic [4:0] late_history  [8];
  logic [4:0] early_history [8];
  logic [3:0] one_history   [8];
  logic [3:0] zero_history  [8];
  logic [3:0] word_ones, word_zeros;
  logic [3:0] words_seen;
  logic [7:0] late_total, early_total;
  logic [7:0] late_base, early_base;        // the seven older words
  logic [7:0] late_next, early_next;
  logic [3:0] ones_seen, zeros_seen;
  logic       window_good;

  logic [6:0]  early_excess, late_excess;   // 3E - L and 3L - E of the new word
  logic [4:0]  transitions;
  logic [9:0]  transitions_needed;
  logic [10:0] early_needed, late_needed;
  logic        window_counts;
  logic [6:0] failed_words;

  always_comb begin
    for (int j = 0; j < 4; j++) begin
      word_ones[j]  =  (word_d[j] | word_d[j + 4] | word_d[j + 8] | word_d[j + 12]);
      word_zeros[j] = !(word_d[j] & word_d[j + 4] & word_d[j + 8] & word_d[j + 12]);
    end

    // the oldest word's votes leave the window off the vote path
    late_base  = late_total  - {3'd0, late_history[7]};
    early_base = early_total - {3'd0, early_history[7]};
    late_next  = late_base   + {3'd0, late_votes};
    early_next = early_base  + {3'd0, early_votes};

    ones_seen  = word_ones;
    zeros_seen = word_zeros;
    for (int k = 0; k < 7; k++) begin
      ones_seen  = ones_seen  | one_history[k];
      zeros_seen = zeros_seen | zero_history[k];
    end

    line_active = (ones_seen == 4'hf) && (zeros_seen == 4'hf);
    window_good = (words_seen >= 4'd7) && line_active && window_counts;
  end

  // The rule on the eight words' votes, L + E >= 32, L <= 3E and E <= 3L, is
  // split into the new word's share and what the seven older words need of
  // it, worked out from registers alone. The totals hold at most 128 votes,
  // so neither share wraps.
  assign early_excess = weigh16(early_bits, late_bits, 2'd3);
  assign late_excess  = weigh16(late_bits, early_bits, 2'd3);
  assign transitions  = count16(transition);

  assign transitions_needed = 10'd32 - {2'd0, late_base} - {2'd0, early_base};
  assign early_needed       = {3'd0, late_base}  - {2'd0, early_base, 1'b0} - {3'd0, early_base};
  assign late_needed        = {3'd0, early_base} - {2'd0, late_base, 1'b0}  - {3'd0, late_base};

  assign window_counts = ($signed({5'd0, transitions}) >= $signed(transitions_needed))
                      && ($signed({{4{early_excess[6]}}, early_excess}) >= $signed(early_needed))
                      && ($signed({{4{late_excess[6]}},  late_excess})  >= $signed(late_needed));

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      for (int k = 0; k < 8; k++) begin
        late_history[k]  <= '0;
        early_history[k] <= '0;
        one_history[k]   <= '0;
        zero_history[k]  <= '0;
      end
      late_total   <= '0;
      early_total  <= '0;
      words_seen   <= '0;
      failed_words <= '0;
      lock         <= 1'b0;
    end else if (!enable) begin
      for (int k = 0; k < 8; k++) begin
        late_history[k]  <= '0;
        early_history[k] <= '0;
        one_history[k]   <= '0;
        zero_history[k]  <= '0;
      end
      late_total   <= '0;
      early_total  <= '0;
      words_seen   <= '0;
      failed_words <= '0;
      lock         <= 1'b0;
    end else begin
      late_history[0]  <= late_votes;
      early_history[0] <= early_votes;
      one_history[0]   <= word_ones;
      zero_history[0]  <= word_zeros;
      for (int k = 1; k < 8; k++) begin
        late_history[k]  <= late_history[k - 1];
        early_history[k] <= early_history[k - 1];
        one_history[k]   <= one_history[k - 1];
        zero_history[k]  <= zero_history[k - 1];
      end
      late_total  <= late_next;
      early_total <= early_next;
      if (words_seen != 4'd8) words_seen <= words_seen + 4'd1;

      // set, hold and drop
      if (!lock) begin
        failed_words <= '0;
        if (window_good && frequency_good) lock <= 1'b1;
      end else if (!frequency_good || (failed_words == HOLD_WORDS - 7'd1 && !window_good)) begin
        failed_words <= '0;
        lock         <= 1'b0;
      end else begin
        failed_words <= window_good ? 7'd0 : failed_words + 7'd1;
      end
    end
  end

endmodule
