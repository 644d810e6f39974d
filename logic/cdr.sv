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
  logic [4:0]  late_votes, early_votes;
  logic        move_up, move_down;

  assign data_line = {word_d, previous_d};
  assign edge_line = {word_e[14:0], previous_e};

  always_comb begin
    late_votes  = '0;
    early_votes = '0;
    for (int i = 0; i < 16; i++) begin
      if (data_line[i] != data_line[i + 1]) begin
        if (edge_line[i] == data_line[i]) early_votes = early_votes + 5'd1;
        else                              late_votes  = late_votes  + 5'd1;
      end
    end
  end

  // A silent line votes by its slicers' offsets alone, so the loop holds
  // until every data slicer has been seen at 0 and at 1 in eight words.
  logic line_active;

  assign move_up   = line_active && (late_votes > early_votes);
  assign move_down = line_active && (early_votes > late_votes);

  // -------------------------------------------------------------- loop filter
  logic [21:0] integral_step, integral_sum;
  logic [20:0] integral_next;
  logic [22:0] proportional_step, command;
  logic [12:0] residue_sum;
  logic [11:0] residue;
  logic [10:0] code_sum;
  logic [8:0]  fine_next;

  assign integral_step = move_up   ? {14'd0, integral_gain}
                       : move_down ? -{14'd0, integral_gain} : 22'd0;
  assign integral_sum  = {1'b0, integral} + integral_step;

  // saturate at both ends
  assign integral_next = !integral_sum[21] ? integral_sum[20:0]
                       : move_up ? 21'h1fffff : 21'h000000;

  // The command carries 12 fraction bits, the proportional step two of
  // them. The fraction reaches the DAC as a first-order sigma-delta carry,
  // since a truncated integral holds the code a whole LSB off for many
  // words at a time.
  assign proportional_step = move_up   ? {9'd0, proportional_gain, 10'd0}
                           : move_down ? -{9'd0, proportional_gain, 10'd0} : 23'd0;
  assign command           = {2'b00, integral_next} + proportional_step;
  assign residue_sum       = {1'b0, residue} + {1'b0, command[11:0]};
  assign code_sum          = command[22:12] + {10'd0, residue_sum[12]};
  assign fine_next         = code_sum[10] ? 9'd0 : code_sum[9] ? 9'd511 : code_sum[8:0];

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
        integral <= integral_next;
        fine     <= fine_next;
        residue  <= residue_sum[11:0];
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
  logic [7:0] late_next, early_next;
  logic [3:0] ones_seen, zeros_seen;
  logic [9:0] late_triple, early_triple;
  logic       window_good;
  logic [6:0] failed_words;

  always_comb begin
    for (int j = 0; j < 4; j++) begin
      word_ones[j]  =  (word_d[j] | word_d[j + 4] | word_d[j + 8] | word_d[j + 12]);
      word_zeros[j] = !(word_d[j] & word_d[j + 4] & word_d[j + 8] & word_d[j + 12]);
    end

    late_next  = late_total  + {3'd0, late_votes}  - {3'd0, late_history[7]};
    early_next = early_total + {3'd0, early_votes} - {3'd0, early_history[7]};

    ones_seen  = word_ones;
    zeros_seen = word_zeros;
    for (int k = 0; k < 7; k++) begin
      ones_seen  = ones_seen  | one_history[k];
      zeros_seen = zeros_seen | zero_history[k];
    end

    late_triple  = {late_next,  1'b0} + {2'd0, late_next};
    early_triple = {early_next, 1'b0} + {2'd0, early_next};

    line_active = (ones_seen == 4'hf) && (zeros_seen == 4'hf);
    window_good = (words_seen >= 4'd7) && line_active
               && ({1'b0, late_next} + {1'b0, early_next} >= 9'd32)
               && ({2'd0, late_next}  <= early_triple)
               && ({2'd0, early_next} <= late_triple);
  end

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
