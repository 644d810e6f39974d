// =============================================================================
// reset_tb.sv    unknown outputs after reset
// =============================================================================
`timescale 1ps/1ps
module reset_tb;

  // ---------------------------------------------------------------- clocks
  logic refclk = 1'b0, ck2 = 1'b0, ck4 = 1'b0;

  always #4000 refclk = !refclk;                   // 125 MHz
  always #2000 ck2    = !ck2;                      // 250 MHz
  always @(posedge ck2) #100 ck4 = !ck4;           // divider delay

  // ---------------------------------------------------------------- inputs
  logic        rst_n = 1'b0;
  logic [7:0]  d8 = 8'h5a, e8 = 8'h3c;
  logic        cal_q = 1'b0, mode = 1'b0;
  logic [5:0]  host_addr = 6'h01;
  logic [15:0] host_wdata = 16'd0;
  logic        host_we = 1'b0;

  // ---------------------------------------------------------------- outputs
  logic [15:0] host_rdata, word_d, word_e, prbs_errors;
  logic [4:0]  term, tap1;
  logic [2:0]  band, tap2;
  logic [8:0]  fine;
  logic [3:0]  tap0;
  logic        cal_clk, cm_fast, gsel;
  logic        cal_done, cal_timeout, fll_done, fll_timeout;
  logic        lock, no_signal, tap_done, tap_fail, tap_edge, ready;

  hemmer_tap_logic dut (.*);

  // ---------------------------------------------------------------- trained start
  logic [15:0] t_host_rdata, t_word_d, t_word_e, t_prbs_errors;
  logic [4:0]  t_term, t_tap1;
  logic [2:0]  t_band, t_tap2;
  logic [8:0]  t_fine;
  logic [3:0]  t_tap0;
  logic        t_cal_clk, t_cm_fast, t_gsel;
  logic        t_cal_done, t_cal_timeout, t_fll_done, t_fll_timeout;
  logic        t_lock, t_no_signal, t_tap_done, t_tap_fail, t_tap_edge, t_ready;

  hemmer_tap_logic #(
    .START_TRAINED(1'b1), .TERM_INIT(5'd19), .BAND_INIT(3'd4), .INTEG_INIT(21'h074800)
  ) trained (
    .rst_n, .refclk, .ck4, .ck2, .d8, .e8, .cal_q, .mode, .host_addr, .host_wdata, .host_we,
    .host_rdata(t_host_rdata), .term(t_term), .cal_clk(t_cal_clk), .cm_fast(t_cm_fast),
    .band(t_band), .fine(t_fine), .tap0(t_tap0), .tap1(t_tap1), .tap2(t_tap2), .gsel(t_gsel),
    .word_d(t_word_d), .word_e(t_word_e), .cal_done(t_cal_done), .cal_timeout(t_cal_timeout),
    .fll_done(t_fll_done), .fll_timeout(t_fll_timeout), .lock(t_lock), .no_signal(t_no_signal),
    .tap_done(t_tap_done), .tap_fail(t_tap_fail), .tap_edge(t_tap_edge), .ready(t_ready),
    .prbs_errors(t_prbs_errors)
  );

  // ---------------------------------------------------------------- count
  logic [105:0] normal_outputs, trained_outputs;

  assign normal_outputs  = {host_rdata, term, cal_clk, cm_fast, band, fine, tap0, tap1,
                    tap2, gsel, word_d, word_e, cal_done, cal_timeout, fll_done,
                    fll_timeout, lock, no_signal, tap_done, tap_fail, tap_edge,
                    ready, prbs_errors};
  assign trained_outputs = {t_host_rdata, t_term, t_cal_clk, t_cm_fast, t_band, t_fine, t_tap0,
                    t_tap1, t_tap2, t_gsel, t_word_d, t_word_e, t_cal_done, t_cal_timeout,
                    t_fll_done, t_fll_timeout, t_lock, t_no_signal, t_tap_done, t_tap_fail,
                    t_tap_edge, t_ready, t_prbs_errors};

  function automatic int unknown_bits(input logic [105:0] value);
    int n = 0;
    for (int i = 0; i < 106; i++) if ($isunknown(value[i])) n++;
    return n;
  endfunction

  initial begin
    repeat (4) @(posedge ck4);
    rst_n = 1'b1;
    repeat (8) @(posedge ck4);
    #1000;
    $display("reset_unknown = %0d", unknown_bits(normal_outputs) + unknown_bits(trained_outputs));
    $finish;
  end

  // run that breaks
  initial begin
    #10_000_000;
    $display("reset_tb: no finish");
    $fatal(1);
  end

endmodule
