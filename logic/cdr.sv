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

  // thermometer vote sums
  function automatic logic sum_at_least(input logic [31:0] a, input logic [31:0] b,
                                        input int n, input int k);
    logic at;
    logic a_at, b_at;
    at = 1'b0;
    for (int i = -n; i <= n; i++) begin
      a_at = (i <= -n)     ? 1'b1 : (i > n)     ? 1'b0 : a[i + n - 1];
      b_at = (k - i <= -n) ? 1'b1 : (k - i > n) ? 1'b0 : b[k - i + n - 1];
      at   = at | (a_at & b_at);
    end
    return at;
  endfunction

  function automatic logic [31:0] at_least_sum(input logic [31:0] a, input logic [31:0] b,
                                               input int n);
    logic [31:0] sum;
    sum = '0;
    for (int k = 1 - 2*n; k <= 2*n; k++) sum[k + 2*n - 1] = sum_at_least(a, b, n, k);
    return sum;
  endfunction

  assign late_votes  = count16(late_bits);
  assign early_votes = count16(early_bits);

  // sign of late less early
  logic [15:0][31:0] single_at;
  logic [7:0][31:0]  pair_at;
  logic [3:0][31:0]  quad_at;
  logic [1:0][31:0]  octet_at;
  logic              word_positive, word_negative;

  always_comb begin
    for (int i = 0; i < 16; i++) single_at[i] = {30'd0, late_bits[i], !early_bits[i]};
    for (int i = 0; i < 8; i++)  pair_at[i]  = at_least_sum(single_at[2*i], single_at[2*i + 1], 1);
    for (int i = 0; i < 4; i++)  quad_at[i]  = at_least_sum(pair_at[2*i],   pair_at[2*i + 1],   2);
    for (int i = 0; i < 2; i++)  octet_at[i] = at_least_sum(quad_at[2*i],   quad_at[2*i + 1],   4);
  end

  assign word_positive =  sum_at_least(octet_at[0], octet_at[1], 8, 1);
  assign word_negative = !sum_at_least(octet_at[0], octet_at[1], 8, 0);

  // Hold the loop until every data slicer is seen at 0 and at 1, since a
  // silent line votes by its slicers' offsets alone.
  logic line_active;

  // -------------------------------------------------------------- loop filter
  // Every outcome of the word is worked out from the registers while the
  // votes are summed, and the word's sign only chooses among three states.
  // The integral register holds the integral that this word's fine code
  // uses; its own outcomes are its sum with the integral gain either way,
  // saturated, so no adder follows the sign.
  typedef struct packed {
    logic [20:0] integral;
    logic [11:0] residue;
    logic [8:0]  fine;
  } loop_state;

  logic [11:0] residue;                     // sigma-delta fraction carry
  logic [21:0] integral_up;
  logic [22:0] integral_down;
  logic [20:0] integral_raised, integral_lowered, integral_written;
  logic [22:0] proportional_up, proportional_down;
  logic [22:0] part_up, part_down, part_hold;
  logic [8:0]  whole_by_carry [10];
  logic [8:0]  whole_up, whole_down, whole_hold;
  logic        loop_running;
  logic        unused_sums;
  loop_state   state_up, state_down, state_hold, state_other;
  loop_state   when_positive, when_negative, when_level, state_next;

  // carry-save sum of three
  function automatic logic [22:0] sum3(input logic [22:0] a, input logic [22:0] b,
                                       input logic [22:0] c, input logic carry_in);
    logic [22:0] partial, carries;
    partial = a ^ b ^ c;
    carries = {(a[21:0] & b[21:0]) | (a[21:0] & c[21:0]) | (b[21:0] & c[21:0]), carry_in};
    return partial + carries;
  endfunction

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

  // proportional steps
  assign proportional_up   =  {9'd0, proportional_gain, 10'd0};
  assign proportional_down = ~{9'd0, proportional_gain, 10'd0};

  // Add the fraction's parts alone and choose the whole part by their carry
  // among the integral's whole part plus -4 to +5, so the fine code does
  // not wait for a carry through the whole part.
  assign part_up   = sum3({11'd0, integral[11:0]}, {11'd0, residue}, proportional_up,   1'b0);
  assign part_down = sum3({11'd0, integral[11:0]}, {11'd0, residue}, proportional_down, 1'b1);
  assign part_hold = {10'd0, {1'b0, integral[11:0]} + {1'b0, residue}};
  assign unused_sums = ^{integral_up[21], integral_down[22:21],
                          part_up[22:16], part_down[22:16], part_hold[22:16]};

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
    whole_up   = whole_by_carry[carry_slot(part_up[15:12])];
    whole_down = whole_by_carry[carry_slot(part_down[15:12])];
    whole_hold = whole_by_carry[carry_slot(part_hold[15:12])];
  end

  // outcomes
  assign state_up    = {integral_raised,  part_up[11:0],   whole_up};
  assign state_down  = {integral_lowered, part_down[11:0], whole_down};
  assign state_hold  = {integral,         part_hold[11:0], whole_hold};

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
