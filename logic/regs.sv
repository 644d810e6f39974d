// =============================================================================
// regs.sv    host registers and channel presets
// =============================================================================
`timescale 1ps/1ps
module regs #(
  parameter bit         START_TRAINED = 1'b0,
  parameter logic [3:0] TAP0_INIT     = 4'd15,
  parameter logic [2:0] TAP2_INIT     = 3'd4,
  parameter bit         GSEL_INIT     = 1'b0
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        mode,                 // synchronised
  input  logic [5:0]  host_addr,
  input  logic [15:0] host_wdata,
  input  logic        host_we,
  output logic [15:0] host_rdata,

  // read back
  input  logic [15:0] status,
  input  logic [4:0]  term,
  input  logic [2:0]  band,
  input  logic [8:0]  fine,
  input  logic [20:0] integral,
  input  logic [4:0]  tap1,
  input  logic [15:0] prbs_errors,
  input  logic [11:0] frequency_count,
  input  logic [4:0]  found_low,
  input  logic [4:0]  found_high,
  input  logic [15:0] generated,
  input  logic [11:0] monitor_count,
  input  logic        monitor_miss,

  // writes to registers held in the loops
  output logic        term_write,
  output logic        band_write,
  output logic        fraction_write,
  output logic        whole_write,
  output logic        tap1_write,

  // control
  output logic        restart,
  output logic        clear_errors,
  output logic        long_sequence,
  output logic        loop_hold,
  output logic [3:0]  tap0,
  output logic [2:0]  tap2,
  output logic        gsel,
  output logic [4:0]  range_low,
  output logic [4:0]  range_high,
  output logic [3:0]  proportional_gain,
  output logic [7:0]  integral_gain
);

  // ---------------------------------------------------------------- addresses
  localparam logic [5:0] CONTROL   = 6'h00;
  localparam logic [5:0] STATUS    = 6'h01;
  localparam logic [5:0] TERM      = 6'h02;
  localparam logic [5:0] BAND      = 6'h03;
  localparam logic [5:0] FINE      = 6'h04;
  localparam logic [5:0] FRACTION  = 6'h05;
  localparam logic [5:0] WHOLE     = 6'h06;
  localparam logic [5:0] TAP0      = 6'h07;
  localparam logic [5:0] TAP1      = 6'h08;
  localparam logic [5:0] TAP2      = 6'h09;
  localparam logic [5:0] GSEL      = 6'h0a;
  localparam logic [5:0] RANGE     = 6'h0b;
  localparam logic [5:0] GAINS     = 6'h0c;
  localparam logic [5:0] ERRORS    = 6'h0d;
  localparam logic [5:0] FREQUENCY = 6'h0e;
  localparam logic [5:0] FOUND     = 6'h0f;
  localparam logic [5:0] GENERATOR = 6'h10;
  localparam logic [5:0] MONITOR   = 6'h11;

  // ------------------------------------------------------------------ presets
  localparam logic [3:0] LONG_TAP0  = 4'd15;
  localparam logic [2:0] LONG_TAP2  = 3'd4;
  localparam logic       LONG_GSEL  = 1'b0;
  localparam logic [4:0] LONG_LOW   = 5'd0;
  localparam logic [4:0] LONG_HIGH  = 5'd31;
  localparam logic [3:0] LONG_KP    = 4'd4;     // one LSB
  localparam logic [7:0] LONG_KI    = 8'd32;    // 1/128 LSB a word

  // short channel
  localparam logic [3:0] SHORT_TAP0 = 4'd15;
  localparam logic [2:0] SHORT_TAP2 = 3'd7;     // best tap 1 near mid range
  localparam logic       SHORT_GSEL = 1'b1;
  localparam logic [4:0] SHORT_LOW  = 5'd0;
  localparam logic [4:0] SHORT_HIGH = 5'd31;
  localparam logic [3:0] SHORT_KP   = 4'd4;
  localparam logic [7:0] SHORT_KI   = 8'd32;

  // ------------------------------------------------------------------- writes
  logic write_control, write_tap0, write_tap2, write_gsel, write_range, write_gains;

  always_comb begin
    write_control  = host_we && (host_addr == CONTROL);
    term_write     = host_we && (host_addr == TERM);
    band_write     = host_we && (host_addr == BAND);
    fraction_write = host_we && (host_addr == FRACTION);
    whole_write    = host_we && (host_addr == WHOLE);
    write_tap0     = host_we && (host_addr == TAP0);
    tap1_write     = host_we && (host_addr == TAP1);
    write_tap2     = host_we && (host_addr == TAP2);
    write_gsel     = host_we && (host_addr == GSEL);
    write_range    = host_we && (host_addr == RANGE);
    write_gains    = host_we && (host_addr == GAINS);
  end

  // preset load on mode change
  logic armed, mode_previous, load_preset;
  assign load_preset = armed ? (mode != mode_previous) : !START_TRAINED;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      armed             <= 1'b0;
      mode_previous     <= 1'b0;
      restart           <= 1'b0;
      clear_errors      <= 1'b0;
      long_sequence     <= 1'b0;
      loop_hold         <= 1'b0;
      tap0              <= TAP0_INIT;
      tap2              <= TAP2_INIT;
      gsel              <= GSEL_INIT;
      range_low         <= LONG_LOW;
      range_high        <= LONG_HIGH;
      proportional_gain <= LONG_KP;
      integral_gain     <= LONG_KI;
    end else begin
      armed         <= 1'b1;
      mode_previous <= mode;

      // self-clearing
      restart      <= write_control && host_wdata[0];
      clear_errors <= write_control && host_wdata[1];

      if (write_control) begin
        long_sequence <= host_wdata[2];
        loop_hold     <= host_wdata[3];
      end

      if (load_preset) begin
        tap0              <= mode ? SHORT_TAP0 : LONG_TAP0;
        tap2              <= mode ? SHORT_TAP2 : LONG_TAP2;
        gsel              <= mode ? SHORT_GSEL : LONG_GSEL;
        range_low         <= mode ? SHORT_LOW  : LONG_LOW;
        range_high        <= mode ? SHORT_HIGH : LONG_HIGH;
        proportional_gain <= mode ? SHORT_KP   : LONG_KP;
        integral_gain     <= mode ? SHORT_KI   : LONG_KI;
      end

      if (write_tap0)  tap0 <= host_wdata[3:0];
      if (write_tap2)  tap2 <= host_wdata[2:0];
      if (write_gsel)  gsel <= host_wdata[0];
      if (write_range) begin
        range_low  <= host_wdata[4:0];
        range_high <= host_wdata[12:8];
      end
      if (write_gains) begin
        proportional_gain <= host_wdata[3:0];
        integral_gain     <= host_wdata[15:8];
      end
    end
  end

  logic unused_write_bits;
  assign unused_write_bits = ^host_wdata[7:5];

  // -------------------------------------------------------------------- reads
  logic [11:0] fraction;
  logic [8:0]  whole;
  assign fraction = integral[11:0];
  assign whole    = integral[20:12];

  always_comb begin
    case (host_addr)
      CONTROL:   host_rdata = {12'd0, loop_hold, long_sequence, 2'b00};
      STATUS:    host_rdata = status;
      TERM:      host_rdata = {11'd0, term};
      BAND:      host_rdata = {13'd0, band};
      FINE:      host_rdata = {7'd0, fine};
      FRACTION:  host_rdata = {4'd0, fraction};
      WHOLE:     host_rdata = {7'd0, whole};
      TAP0:      host_rdata = {12'd0, tap0};
      TAP1:      host_rdata = {11'd0, tap1};
      TAP2:      host_rdata = {13'd0, tap2};
      GSEL:      host_rdata = {15'd0, gsel};
      RANGE:     host_rdata = {3'd0, range_high, 3'd0, range_low};
      GAINS:     host_rdata = {integral_gain, 4'd0, proportional_gain};
      ERRORS:    host_rdata = prbs_errors;
      FREQUENCY: host_rdata = {4'd0, frequency_count};
      FOUND:     host_rdata = {3'd0, found_high, 3'd0, found_low};
      GENERATOR: host_rdata = generated;
      MONITOR:   host_rdata = {monitor_miss, 3'd0, monitor_count};
      default:   host_rdata = 16'd0;
    endcase
  end

endmodule
