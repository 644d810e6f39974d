// =============================================================================
// frequency_monitor.sv    word clock against the reference while tracking
// =============================================================================
`timescale 1ps/1ps
module frequency_monitor (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        tick,
  output logic [11:0] count,
  output logic        measured,
  output logic        in_window,
  output logic        miss
);

  // window and tolerance
  localparam logic [3:0]  WINDOW_TICKS = 4'd15;     // 16 ticks, 2048 cycles
  localparam logic [11:0] TARGET       = 12'd2048;
  localparam logic [11:0] TOLERANCE    = 12'd4;     // 0.2 %

  // ----------------------------------------------------------------- counters
  logic        counting;
  logic [11:0] cycle_count;
  logic [3:0]  window_ticks;
  logic        window_end, count_in_window;

  assign window_end      = counting && tick && (window_ticks == WINDOW_TICKS);
  assign count_in_window = (cycle_count >= TARGET - TOLERANCE) && (cycle_count <= TARGET + TOLERANCE);

  // -------------------------------------------------------------------- check
  // first tick opens window
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      counting     <= 1'b0;
      cycle_count  <= '0;
      window_ticks <= '0;
      count        <= '0;
      measured     <= 1'b0;
      in_window       <= 1'b0;
      miss         <= 1'b0;
    end else if (!enable) begin
      counting     <= 1'b0;
      cycle_count  <= '0;
      window_ticks <= '0;
      measured     <= 1'b0;
      in_window       <= 1'b0;
      miss         <= 1'b0;
    end else if (!counting) begin
      if (tick) begin
        counting     <= 1'b1;
        cycle_count  <= 12'd1;
        window_ticks <= '0;
      end
    end else begin
      if (tick) window_ticks <= window_ticks + 4'd1;
      if (cycle_count != 12'hfff) cycle_count <= cycle_count + 12'd1;

      if (window_end) begin
        window_ticks <= '0;
        cycle_count  <= 12'd1;
        count        <= cycle_count;
        measured     <= 1'b1;
        in_window       <= count_in_window;
        if (!count_in_window) miss <= 1'b1;
      end
    end
  end

endmodule
