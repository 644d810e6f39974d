// =============================================================================
// hemmer_tap_logic.sv    receiver logic top
// =============================================================================
`timescale 1ps/1ps
module hemmer_tap_logic #(
  parameter bit          START_TRAINED = 1'b0,   // start in the phase loop
  parameter logic [4:0]  TERM_INIT     = 5'd16,
  parameter logic [2:0]  BAND_INIT     = 3'd0,
  parameter logic [20:0] INTEG_INIT    = 21'd0,  // integral, 12 fraction bits
  parameter logic [3:0]  TAP0_INIT     = 4'd15,
  parameter logic [4:0]  TAP1_INIT     = 5'd16,
  parameter logic [2:0]  TAP2_INIT     = 3'd4,
  parameter bit          GSEL_INIT     = 1'b0
) (
  input  logic        rst_n,       // asynchronous assert
  input  logic        refclk,      // 125 MHz reference
  input  logic        ck4,         // word clock, ring / 4
  input  logic        ck2,         // ring / 2
  input  logic [7:0]  d8,          // data bits, d8[0] earliest
  input  logic [7:0]  e8,          // edge bits after each d8
  input  logic        cal_q,       // code should rise
  input  logic        mode,        // 1 short-channel preset
  input  logic [5:0]  host_addr,
  input  logic [15:0] host_wdata,
  input  logic        host_we,     // write on ck4
  output logic [15:0] host_rdata,
  output logic [4:0]  term,        // higher code, lower resistance
  output logic        cal_clk,     // word clock / 8
  output logic        cm_fast,
  output logic [2:0]  band,
  output logic [8:0]  fine,        // higher code, faster ring
  output logic [3:0]  tap0,
  output logic [4:0]  tap1,
  output logic [2:0]  tap2,
  output logic        gsel,
  output logic [15:0] word_d,      // word_d[0] earliest
  output logic [15:0] word_e,      // edge after each word_d
  output logic        cal_done, cal_timeout, fll_done, fll_timeout,
  output logic        lock, no_signal, tap_done, tap_fail, tap_edge, ready,
  output logic [15:0] prbs_errors  // saturating checker count
);

  // ------------------------------------------------------------- reset values
  // Start the ring in its slowest band, so the word clock stays in range.
  localparam logic [4:0]  TERM_RESET     = START_TRAINED ? TERM_INIT  : 5'd16;
  localparam logic [2:0]  BAND_RESET     = START_TRAINED ? BAND_INIT  : 3'd0;
  localparam logic [20:0] INTEGRAL_RESET = START_TRAINED ? INTEG_INIT : 21'h100000;

  // ------------------------------------------------------------------- resets
  logic refclk_reset_n, ck2_reset_n, reset_n;

  reset_synchroniser refclk_reset (.clock(refclk), .rst_n, .reset_n(refclk_reset_n));
  reset_synchroniser ck2_reset    (.clock(ck2),    .rst_n, .reset_n(ck2_reset_n));
  reset_synchroniser ck4_reset    (.clock(ck4),    .rst_n, .reset_n(reset_n));

  // --------------------------------------------------------- reference domain
  logic tick_toggle;

  reference_timer #(.SKIP_COMMON_MODE(START_TRAINED)) timer (
    .refclk, .reset_n(refclk_reset_n), .cm_fast, .tick_toggle
  );

  // ---------------------------------------------------------------- crossings
  logic tick_level, tick_previous, tick;
  logic common_mode_held, mode_level, comparator;

  level_synchroniser #(.RESET_VALUE(1'b0)) tick_crossing (
    .clock(ck4), .reset_n, .level_in(tick_toggle), .level_out(tick_level)
  );
  level_synchroniser #(.RESET_VALUE(1'b1)) common_mode_crossing (
    .clock(ck4), .reset_n, .level_in(cm_fast), .level_out(common_mode_held)
  );
  level_synchroniser #(.RESET_VALUE(1'b0)) mode_crossing (
    .clock(ck4), .reset_n, .level_in(mode), .level_out(mode_level)
  );
  level_synchroniser #(.RESET_VALUE(1'b0)) comparator_crossing (
    .clock(ck4), .reset_n, .level_in(cal_q), .level_out(comparator)
  );

  always_ff @(posedge ck4 or negedge reset_n) begin
    if (!reset_n) tick_previous <= 1'b0;
    else          tick_previous <= tick_level;
  end

  assign tick = tick_level ^ tick_previous;

  // --------------------------------------------------------------------- word
  logic [15:0] next_d;
  logic [14:0] next_e;

  deser2 deserialiser (
    .ck2, .ck4, .ck2_reset_n, .ck4_reset_n(reset_n), .d8, .e8,
    .next_d, .next_e, .word_d, .word_e
  );

  // ---------------------------------------------------------------- sequencer
  logic [2:0] state;
  logic       cal_start, fll_start, fll_enable, loop_enable, tap_start, tap_stop;
  logic       sequence_timeout, fll_out_of_range, frequency_checked, lock_lost;
  logic       restart, clear_errors, long_sequence, loop_hold;

  sequencer #(.START_TRAINED(START_TRAINED)) steps (
    .clock(ck4), .reset_n, .tick, .restart,
    .common_mode_done(!common_mode_held),
    .cal_done, .fll_done, .lock, .frequency_checked, .tap_done,
    .state, .cal_start, .fll_start, .fll_enable, .loop_enable, .tap_start, .tap_stop,
    .fll_timeout(sequence_timeout), .no_signal, .lock_lost, .ready
  );

  assign fll_timeout = sequence_timeout | fll_out_of_range;

  // -------------------------------------------------------------- termination
  logic term_write;

  termcal #(.CODE_INIT(TERM_RESET)) calibration (
    .clock(ck4), .reset_n, .start(cal_start), .tick, .cal_q(comparator),
    .host_write(term_write), .host_code(host_wdata[4:0]),
    .term, .cal_clk, .done(cal_done), .timeout(cal_timeout)
  );

  // ---------------------------------------------------------------- frequency
  logic        band_write, fll_active;
  logic [8:0]  fll_fine;
  logic [11:0] frequency_count;

  fll #(.BAND_INIT(BAND_RESET)) frequency (
    .clock(ck4), .reset_n, .start(fll_start), .enable(fll_enable), .tick,
    .host_write(band_write), .host_band(host_wdata[2:0]),
    .band, .fine(fll_fine), .active(fll_active), .done(fll_done),
    .out_of_range(fll_out_of_range), .count(frequency_count)
  );

  // -------------------------------------------------------- frequency verdict
  // Let the search's verdict stand until the monitor's first window, which
  // keeps the lock time short.
  logic        searched, trained_codes, frequency_good;
  logic        monitor_measured, monitor_in_window, monitor_miss;
  logic [11:0] monitor_count;

  frequency_monitor monitor (
    .clock(ck4), .reset_n, .enable(loop_enable), .tick,
    .count(monitor_count), .measured(monitor_measured), .in_window(monitor_in_window),
    .miss(monitor_miss)
  );

  // trained codes kept
  always_ff @(posedge ck4 or negedge reset_n) begin
    if (!reset_n)       trained_codes <= START_TRAINED;
    else if (fll_start) trained_codes <= 1'b0;
  end

  assign searched          = fll_done && !fll_timeout;
  assign frequency_good    = (trained_codes || searched) && (monitor_in_window || !monitor_measured);
  assign frequency_checked = frequency_good && monitor_measured;

  // --------------------------------------------------------------- phase loop
  logic        fraction_write, whole_write;
  logic [3:0]  proportional_gain;
  logic [7:0]  integral_gain;
  logic [20:0] integral;

  cdr #(.INTEGRAL_INIT(INTEGRAL_RESET)) phase (
    .clock(ck4), .reset_n, .next_d, .next_e, .word_d, .word_e_last(word_e[15]),
    .enable(loop_enable), .hold(loop_hold), .frequency_good,
    .seed_load(fll_active && fll_enable), .seed_fine(fll_fine),
    .proportional_gain, .integral_gain,
    .host_write_fraction(fraction_write), .host_write_whole(whole_write),
    .host_data(host_wdata[11:0]),
    .fine, .integral, .lock
  );

  // ------------------------------------------------------------------ pattern
  logic [4:0]  word_errors;
  logic [15:0] generated;

  prbs pattern (
    .clock(ck4), .reset_n, .long_sequence, .received(word_d),
    .generated, .errors(word_errors)
  );

  // --------------------------------------------------------------- tap search
  logic       tap1_write;
  logic [4:0] range_low, range_high, found_low, found_high;

  tapsearch #(.TAP1_INIT(TAP1_INIT)) taps (
    .clock(ck4), .reset_n, .start(tap_start), .stop(tap_stop), .errors(word_errors),
    .range_low, .range_high, .host_write(tap1_write), .host_code(host_wdata[4:0]),
    .tap1, .found_low, .found_high, .done(tap_done), .fail(tap_fail), .at_edge(tap_edge)
  );

  // --------------------------------------------------------------- run errors
  // one wrong bit counts three
  logic ready_previous;

  always_ff @(posedge ck4 or negedge reset_n) begin
    if (!reset_n) begin
      ready_previous <= 1'b0;
      prbs_errors    <= '0;
    end else begin
      ready_previous <= ready;
      if (clear_errors || (ready && !ready_previous))
        prbs_errors <= '0;
      else if (ready)
        prbs_errors <= (prbs_errors > 16'hffff - 16'd16) ? 16'hffff
                     : prbs_errors + {11'd0, word_errors};
    end
  end

  // ---------------------------------------------------------------- host port
  logic [15:0] status;

  // status word
  assign status = {lock_lost, state, mode_level, common_mode_held,
                   ready, tap_edge, tap_fail, tap_done,
                   no_signal, lock, fll_timeout, fll_done,
                   cal_timeout, cal_done};

  regs #(
    .START_TRAINED(START_TRAINED), .TAP0_INIT(TAP0_INIT),
    .TAP2_INIT(TAP2_INIT), .GSEL_INIT(GSEL_INIT)
  ) registers (
    .clock(ck4), .reset_n, .mode(mode_level),
    .host_addr, .host_wdata, .host_we, .host_rdata,
    .status, .term, .band, .fine, .integral, .tap1, .prbs_errors,
    .frequency_count, .found_low, .found_high, .generated,
    .monitor_count, .monitor_miss,
    .term_write, .band_write, .fraction_write, .whole_write, .tap1_write,
    .restart, .clear_errors, .long_sequence, .loop_hold,
    .tap0, .tap2, .gsel, .range_low, .range_high,
    .proportional_gain, .integral_gain
  );

endmodule
