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
  output logic [15:0] word_d,
  output logic [15:0] word_e
);

  // --------------------------------------------------------------- word phase
  // A toggle on ck4, read on ck2's falling edges, marks the ck2 period after
  // each ck4 rising edge. The earlier half then loads on the next ck2 edge,
  // where ck4 falls, and holds across ck4's rising edge. The toggle keeps ck4
  // off any data pin.
  logic word_toggle, toggle_seen, toggle_before, ck4_high;

  always_ff @(posedge ck4 or negedge ck4_reset_n) begin
    if (!ck4_reset_n) word_toggle <= 1'b0;
    else              word_toggle <= !word_toggle;
  end

  always_ff @(negedge ck2 or negedge ck2_reset_n) begin
    if (!ck2_reset_n) begin
      toggle_seen   <= 1'b0;
      toggle_before <= 1'b0;
    end else begin
      toggle_seen   <= word_toggle;
      toggle_before <= toggle_seen;
    end
  end

  assign ck4_high = toggle_seen != toggle_before;

  // ------------------------------------------------------------- earlier half
  logic [7:0] early_d, early_e;

  always_ff @(posedge ck2 or negedge ck2_reset_n) begin
    if (!ck2_reset_n) begin
      early_d <= '0;
      early_e <= '0;
    end else if (ck4_high) begin
      early_d <= d8;
      early_e <= e8;
    end
  end

  // --------------------------------------------------------------------- word
  // The later half is taken straight from d8 on ck4's edge, which is a ck2
  // rising edge, one register less between the slicers and the loop.
  always_ff @(posedge ck4 or negedge ck4_reset_n) begin
    if (!ck4_reset_n) begin
      word_d <= '0;
      word_e <= '0;
    end else begin
      word_d <= {d8, early_d};
      word_e <= {e8, early_e};
    end
  end

endmodule
