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
  output logic [14:0] next_e,      // bit 15 is word_e[15]
  output logic [15:0] word_d,
  output logic [15:0] word_e
);

  // ------------------------------------------------------------- earlier half
  // Pass each half on at ck2's falling edge rather than by an enable, since
  // no path then needs ck4's phase.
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
  // later half straight from d8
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
