// =============================================================================
// reference_timer.sv    common-mode hold and tick on the reference
// =============================================================================
`timescale 1ps/1ps
module reference_timer #(
  parameter bit SKIP_COMMON_MODE = 1'b0
) (
  input  logic refclk,
  input  logic reset_n,
  output logic cm_fast,
  output logic tick_toggle
);

  localparam int COMMON_MODE_CYCLES = 4000;     // 32 us at 125 MHz
  localparam int TICK_CYCLES        = 128;      // 1.024 us

  // -------------------------------------------------------------- common mode
  logic [11:0] common_mode_count;

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      common_mode_count <= '0;
      cm_fast           <= !SKIP_COMMON_MODE;
    end else if (cm_fast) begin
      common_mode_count <= common_mode_count + 12'd1;
      if (common_mode_count == 12'(COMMON_MODE_CYCLES - 1)) cm_fast <= 1'b0;
    end
  end

  // --------------------------------------------------------------------- tick
  // Count time-outs on the reference, so they hold their length while the
  // ring is off frequency.
  logic [6:0] tick_count;

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      tick_count  <= '0;
      tick_toggle <= 1'b0;
    end else begin
      tick_count <= tick_count + 7'd1;
      if (tick_count == 7'(TICK_CYCLES - 1)) tick_toggle <= !tick_toggle;
    end
  end

endmodule
