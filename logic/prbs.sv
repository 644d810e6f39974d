// =============================================================================
// prbs.sv    PRBS7 and PRBS31 generator and checker, 16 bits
// =============================================================================
`timescale 1ps/1ps
module prbs (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        long_sequence,     // 0 PRBS7, 1 PRBS31
  input  logic [15:0] received,
  output logic [15:0] generated,
  output logic [4:0]  errors
);

  // ---------------------------------------------------------------- generator
  logic [30:0] generator_history;
  logic [46:0] generator_line;           // word bit k at 31 + k
  logic [15:0] generator_word;

  always_comb begin
    generator_line = {16'd0, generator_history};
    for (int k = 31; k < 47; k++) begin
      generator_line[k] = long_sequence ? generator_line[k - 28] ^ generator_line[k - 31]
                                        : generator_line[k - 6]  ^ generator_line[k - 7];
    end
  end

  // seed all ones
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      generator_history <= '1;
      generator_word    <= '0;
    end else begin
      generator_history <= generator_line[46:16];
      generator_word    <= generator_line[46:31];
    end
  end

  assign generated = generator_word;

  // ------------------------------------------------------------------ checker
  // Count a bit whose history is all zero as an error, since a plain
  // self-synchronising checker reads a silent line as clean PRBS.
  logic [30:0] received_history;
  logic [15:0] quiet_long;             // PRBS31 tails all zero
  logic [6:0]  quiet_short;            // PRBS7 tails all zero
  logic [15:0] quiet_long_next;
  logic [6:0]  quiet_short_next;
  logic [46:0] received_line;
  logic [30:0] history_next;
  logic [15:0] received_before;        // word's bits below k zero
  logic [15:0] bit_error;
  logic [4:0]  error_count;

  assign history_next = {received, received_history[30:16]};

  always_comb begin
    received_line = {received, received_history};

    for (int k = 0; k < 16; k++) received_before[k] = ((received & ((16'd1 << k) - 16'd1)) == 16'd0);

    for (int k = 0; k < 16; k++) quiet_long_next[k]  = ((history_next >> k) == 31'd0);
    for (int k = 0; k < 7; k++)  quiet_short_next[k] = ((history_next >> (24 + k)) == 31'd0);

    for (int k = 31; k < 47; k++) begin
      if (long_sequence) begin
        bit_error[k - 31] = (received_line[k] != (received_line[k - 28] ^ received_line[k - 31]))
                          | (quiet_long[k - 31] & received_before[k - 31]);
      end else if (k < 38) begin
        bit_error[k - 31] = (received_line[k] != (received_line[k - 6] ^ received_line[k - 7]))
                          | (quiet_short[k - 31] & received_before[k - 31]);
      end else begin
        bit_error[k - 31] = (received_line[k] != (received_line[k - 6] ^ received_line[k - 7]))
                          | (received_line[k - 1 -: 7] == 7'd0);
      end
    end
  end

  // balanced error count
  function automatic logic [4:0] count16(input logic [15:0] bits);
    logic [7:0][1:0] pairs;
    logic [3:0][2:0] quads;
    logic [1:0][3:0] octets;
    for (int i = 0; i < 8; i++) pairs[i]  = {1'b0, bits[2*i]}  + {1'b0, bits[2*i + 1]};
    for (int i = 0; i < 4; i++) quads[i]  = {1'b0, pairs[2*i]}  + {1'b0, pairs[2*i + 1]};
    for (int i = 0; i < 2; i++) octets[i] = {1'b0, quads[2*i]}  + {1'b0, quads[2*i + 1]};
    return {1'b0, octets[0]} + {1'b0, octets[1]};
  endfunction

  assign error_count = count16(bit_error);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      received_history <= '0;
      quiet_long       <= '1;
      quiet_short      <= '1;
      errors           <= '0;
    end else begin
      received_history <= history_next;
      quiet_long       <= quiet_long_next;
      quiet_short      <= quiet_short_next;
      errors           <= error_count;
    end
  end

endmodule
