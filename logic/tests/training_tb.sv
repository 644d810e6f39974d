// =============================================================================
// training_tb.sv    whole training against a behavioural ring and line
// =============================================================================
`timescale 1ps/1fs
module training_tb;

  // ----------------------------------------------------------------- settings
  real ppm = 300.0, target = 14.5, scale = 1.0, fastest = 0.0;   // plus arguments
  int  ok_low = 9, ok_high = 23, silent = 0;

  // ------------------------------------------------------------------- device
  logic        rst_n = 1'b0, refclk = 1'b0, ck2 = 1'b0, ck4 = 1'b0;
  logic [7:0]  d8 = '0, e8 = '0;
  logic        cal_q = 1'b0, mode = 1'b0;
  logic [5:0]  host_addr = 6'h01;
  logic [15:0] host_wdata = '0;
  logic        host_we = 1'b0;
  logic [15:0] host_rdata, word_d, word_e, prbs_errors;
  logic [4:0]  term, tap1;
  logic [2:0]  band, tap2;
  logic [8:0]  fine;
  logic [3:0]  tap0;
  logic        cal_clk, cm_fast, gsel;
  logic        cal_done, cal_timeout, fll_done, fll_timeout;
  logic        lock, no_signal, tap_done, tap_fail, tap_edge, ready;

  hemmer_tap_logic dut (.*);

  always #4000 refclk = !refclk;

  // --------------------------------------------------------------------- ring
  // band 4 mid at 497.8 MHz
  function automatic real ring_hz(input logic [2:0] b, input logic [8:0] c);
    return scale * 340.0e6 * (1.1 ** real'(b)) * (1.0 + 0.3 * (real'(c) - 256.0) / 512.0);
  endfunction

  // --------------------------------------------------------------------- line
  logic pattern [127];

  initial begin
    logic h [7];
    for (int i = 0; i < 7; i++) h[i] = 1'b1;
    for (int k = 0; k < 127; k++) begin
      pattern[k] = h[1] ^ h[0];
      for (int i = 0; i < 6; i++) h[i] = h[i + 1];
      h[6] = pattern[k];
    end
  end

  function automatic logic line_bit(input real at);
    longint n;
    n = longint'($floor(at / (500.0 * (1.0 - ppm * 1.0e-6))));
    return pattern[n % 127];
  endfunction

  // about 4 ps rms
  function automatic real jitter();
    real sum = 0.0;
    for (int i = 0; i < 4; i++) sum += real'($urandom_range(1000)) / 1000.0 - 0.5;
    return sum * 14.0;
  endfunction

  // ------------------------------------------------------------------ slicers
  // sixteen samples a ck2 period
  logic [7:0] silent_d = 8'b1100_1100, silent_e = 8'b1010_0110;

  initial begin : slicers
    real now, step;
    logic [7:0] next_d, next_e, full_d, full_e;
    logic value;
    int s;
    now = 0.0;
    s   = 0;
    forever begin
      step = 1.0e12 / ring_hz(band, fine) / 8.0;
      if (!lock && ring_hz(band, fine) > fastest) fastest = ring_hz(band, fine);
      value = silent ? ((s % 2 == 0) ? silent_d[(s % 16) / 2] : silent_e[(s % 16) / 2])
                     : line_bit(now + 200000.0 + jitter());
      if (!silent && (s % 2 == 0) && (int'(tap1) < ok_low || int'(tap1) > ok_high)
          && $urandom_range(99) == 0) value = !value;
      if (s % 2 == 0) next_d[(s % 16) / 2] = value;
      else            next_e[(s % 16) / 2] = value;

      if (s % 16 == 0) begin
        ck2 = 1'b1;
        #1 ck4 = !ck4;
      end
      if (s % 16 == 8) begin
        ck2 = 1'b0;
        d8  = full_d;
        e8  = full_e;
      end
      if (s % 16 == 15) begin
        full_d = next_d;
        full_e = next_e;
      end
      s++;
      now += step;
      #(now - $realtime);
    end
  end

  // --------------------------------------------------------------- comparator
  always @(negedge cal_clk) begin
    cal_q = 1'bx;
    #2000 cal_q = (real'(term) < target);
  end

  // ------------------------------------------------------------------- record
  function automatic real us();
    return $realtime / 1.0e6;
  endfunction

  always @(negedge cm_fast)    $display("%8.2f us  cm_fast low", us());
  always @(posedge cal_done)   $display("%8.2f us  cal_done  term %0d timeout %b", us(), term, cal_timeout);
  always @(posedge fll_done)   $display("%8.2f us  fll_done  band %0d fine %0d, ring %.2f MHz",
                                        us(), band, fine, ring_hz(band, fine) / 1.0e6);
  always @(posedge fll_timeout) $display("%8.2f us  fll_timeout", us());
  always @(posedge lock)       $display("%8.2f us  lock      fine %0d, fastest ring before lock %.1f MHz",
                                        us(), fine, fastest / 1.0e6);
  always @(posedge no_signal)  $display("%8.2f us  no_signal", us());
  always @(posedge tap_done)   $display("%8.2f us  tap_done  tap1 %0d range %0d..%0d fail %b edge %b",
                                        us(), tap1, dut.found_low, dut.found_high, tap_fail, tap_edge);
  always @(posedge ready)      $display("%8.2f us  ready", us());

  initial begin
    int fine_low, fine_high;
    void'($value$plusargs("ppm=%f", ppm));
    void'($value$plusargs("scale=%f", scale));
    void'($value$plusargs("target=%f", target));
    void'($value$plusargs("low=%d", ok_low));
    void'($value$plusargs("high=%d", ok_high));
    void'($value$plusargs("silent=%d", silent));
    #100000 rst_n = 1'b1;

    fork
      wait (ready === 1'b1);
      #300_000_000;
    join_any
    disable fork;

    if (ready !== 1'b1) begin
      $display("%8.2f us  not ready: state %0d lock %b no_signal %b", us(), dut.state, lock, no_signal);
    end else begin
      // trained run, fine spread
      fine_low = 511; fine_high = 0;
      repeat (625) begin
        @(posedge ck4);
        if (fine < fine_low)  fine_low  = fine;
        if (fine > fine_high) fine_high = fine;
      end
      $display("%8.2f us  prbs_errors %0d over 10000 bits, fine %0d..%0d",
               us(), prbs_errors, fine_low, fine_high);
    end
    $finish;
  end

endmodule
