// =============================================================================
// reset_tb.sv    unknown outputs after reset
// =============================================================================
`timescale 1ps/1ps
module reset_tb;

  // ------------------------------------------------------------------- clocks
  logic refclk = 1'b0, ck2 = 1'b0, ck4 = 1'b0;

  always #4000 refclk = !refclk;                   // 125 MHz
  always #2000 ck2    = !ck2;                      // 250 MHz
  always @(posedge ck2) #100 ck4 = !ck4;           // divider delay

  // ------------------------------------------------------------------- inputs
  logic        rst_n = 1'b0;
  logic [7:0]  d8 = 8'h5a, e8 = 8'h3c;
  logic        cal_q = 1'b0, mode = 1'b0;
  logic [5:0]  host_addr = 6'h01;
  logic [15:0] host_wdata = 16'd0;
  logic        host_we = 1'b0;

  // ----------------------------------------------------------------- devices
  // instance 0 starts from reset, instance 1 from trained codes
  localparam int OUTPUT_BITS = 106;

  logic [OUTPUT_BITS-1:0] outputs [2];

  for (genvar i = 0; i < 2; i++) begin : device
    logic [15:0] host_rdata, word_d, word_e, prbs_errors;
    logic [4:0]  term, tap1;
    logic [2:0]  band, tap2;
    logic [8:0]  fine;
    logic [3:0]  tap0;
    logic        cal_clk, cm_fast, gsel;
    logic        cal_done, cal_timeout, fll_done, fll_timeout;
    logic        lock, no_signal, tap_done, tap_fail, tap_edge, ready;

    hemmer_tap_logic #(
      .START_TRAINED(i == 1), .TERM_INIT(5'd19), .BAND_INIT(3'd4), .INTEG_INIT(21'h074800)
    ) logic_top (
      .rst_n(rst_n), .refclk(refclk), .ck4(ck4), .ck2(ck2), .d8(d8), .e8(e8),
      .cal_q(cal_q), .mode(mode), .host_addr(host_addr), .host_wdata(host_wdata),
      .host_we(host_we), .host_rdata(host_rdata), .term(term), .cal_clk(cal_clk),
      .cm_fast(cm_fast), .band(band), .fine(fine), .tap0(tap0), .tap1(tap1),
      .tap2(tap2), .gsel(gsel), .word_d(word_d), .word_e(word_e),
      .cal_done(cal_done), .cal_timeout(cal_timeout), .fll_done(fll_done),
      .fll_timeout(fll_timeout), .lock(lock), .no_signal(no_signal),
      .tap_done(tap_done), .tap_fail(tap_fail), .tap_edge(tap_edge),
      .ready(ready), .prbs_errors(prbs_errors)
    );

    assign outputs[i] = {host_rdata, term, cal_clk, cm_fast, band, fine, tap0, tap1,
                         tap2, gsel, word_d, word_e, cal_done, cal_timeout, fll_done,
                         fll_timeout, lock, no_signal, tap_done, tap_fail, tap_edge,
                         ready, prbs_errors};
  end

  // -------------------------------------------------------------------- count
  initial begin
    int unknown;
    logic [OUTPUT_BITS-1:0] value;
    repeat (4) @(posedge ck4);
    rst_n = 1'b1;
    repeat (8) @(posedge ck4);
    #1000;
    unknown = 0;
    for (int i = 0; i < 2; i++) begin
      value = outputs[i];
      for (int b = 0; b < OUTPUT_BITS; b++) if ($isunknown(value[b])) unknown++;
    end
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

  // run that breaks
  initial begin
    #10_000_000;
    $display("reset_tb: no finish");
    $fatal(1);
  end

endmodule
