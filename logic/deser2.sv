// =============================================================================
// deser2.sv    8+8 bits on ck2 to 16+16 on ck4
// =============================================================================
`timescale 1ps/1ps
module deser2 (
  input  logic        ck2,
  input  logic        ck4,
  input  logic        ck2_reset_n,
  input  logic        ck4_reset_n,
  input  logic [7:0]  d8,
  input  logic [7:0]  e8,
  output logic [15:0] next_d,
  output logic [14:0] next_e,      // next_e[15] reaches the loop as word_e[15]
  output logic [15:0] word_d,
  output logic [15:0] word_e
);

  // ------------------------------------------------------------- earlier half
  // Every ck2 rising edge takes d8 and e8 and every falling edge passes them
  // on, so the half taken 4 ns before a ck4 rising edge is held across it
  // from 2 ns before to 2 ns after. No path needs ck4's phase: an enable
  // worked out on ck2's falling edge left half a ck2 cycle for a flop, its
  // fanout and a mux, which the slow corner does not meet.
  logic [7:0] taken_d, taken_e, early_d, early_e;

  always_ff @(posedge ck2 or negedge ck2_reset_n) begin
    if (!ck2_reset_n) begin
      taken_d <= '0;
      taken_e <= '0;
    end else begin
      taken_d <= d8;
      taken_e <= e8;
    end
  end

  always_ff @(negedge ck2 or negedge ck2_reset_n) begin
    if (!ck2_reset_n) begin
      early_d <= '0;
      early_e <= '0;
    end else begin
      early_d <= taken_d;
      early_e <= taken_e;
    end
  end

  // --------------------------------------------------------------------- word
  // The later half is taken straight from d8 on ck4's edge, which is a ck2
  // rising edge, one register less between the slicers and the loop. The
  // phase detector reads the register's inputs too.
  assign next_d = {d8, early_d};
  assign next_e = {e8[6:0], early_e};

  always_ff @(posedge ck4 or negedge ck4_reset_n) begin
    if (!ck4_reset_n) begin
      word_d <= '0;
      word_e <= '0;
    end else begin
      word_d <= next_d;
      word_e <= {e8, early_e};
    end
  end

endmodule
