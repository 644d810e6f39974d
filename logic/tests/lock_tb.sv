// =============================================================================
// lock_tb.sv    lock flag on PRBS7 offsets and silent lines
// =============================================================================
`timescale 1ps/1ps
module lock_tb;

  // ------------------------------------------------------------------- device
  logic        rst_n = 1'b0, refclk = 1'b0, ck2 = 1'b0, ck4 = 1'b0;
  logic [7:0]  d8 = '0, e8 = '0;
  logic [15:0] host_rdata, word_d, word_e, prbs_errors;
  logic [4:0]  term, tap1;
  logic [2:0]  band, tap2;
  logic [8:0]  fine;
  logic [3:0]  tap0;
  logic        cal_clk, cm_fast, gsel;
  logic        cal_done, cal_timeout, fll_done, fll_timeout;
  logic        lock, no_signal, tap_done, tap_fail, tap_edge, ready;

  // trained start
  hemmer_tap_logic #(.START_TRAINED(1'b1), .BAND_INIT(3'd4), .INTEG_INIT(21'h107000)) dut (
    .rst_n, .refclk, .ck4, .ck2, .d8, .e8, .cal_q(1'b0), .mode(1'b0),
    .host_addr(6'h01), .host_wdata(16'd0), .host_we(1'b0), .*
  );

  always #4000 refclk = !refclk;
  always #2000 ck2 = !ck2;
  always @(posedge ck2) ck4 <= !ck4;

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

  // PRBS7 from an offset
  task automatic send_prbs(input int first, input int words, output int words_to_lock);
    int n;
    n = first;
    words_to_lock = -1;
    rst_n = 1'b0;
    fork
      begin
        for (int w = -4; w < 2 * words; w++) begin
          @(negedge ck2);
          if (w == 0) rst_n = 1'b1;
          for (int i = 0; i < 8; i++) begin
            d8[i] = pattern[(n + i) % 127];
            e8[i] = (pattern[(n + i) % 127] != pattern[(n + i + 1) % 127]) ? 1'($urandom_range(1))
                                                                           : pattern[(n + i) % 127];
          end
          n += 8;
        end
      end
      begin
        int edges;
        edges = 0;
        @(posedge dut.reset_n);
        while (lock !== 1'b1) begin
          @(posedge ck4);
          edges++;
        end
        words_to_lock = edges;
      end
    join
  endtask

  // data, then silent line
  logic line_silent = 1'b0;

  task automatic hold_then_lose(input int data_words, output int falls, output int words_to_fall);
    int n;
    n             = 0;
    falls         = 0;
    words_to_fall = -1;
    line_silent   = 1'b0;
    rst_n         = 1'b0;
    fork
      begin
        for (int w = -4; w < 2 * (data_words + 200); w++) begin
          @(negedge ck2);
          if (w == 0) rst_n = 1'b1;
          if (w == 2 * data_words) line_silent = 1'b1;
          for (int i = 0; i < 8; i++) begin
            d8[i] = line_silent ? (i % 4 < 2) : pattern[(n + i) % 127];
            e8[i] = line_silent ? (i % 2 == 0)
                  : (pattern[(n + i) % 127] != pattern[(n + i + 1) % 127]) ? 1'($urandom_range(1))
                                                                          : pattern[(n + i) % 127];
          end
          n += 8;
        end
      end
      begin
        int after;
        logic was_locked;
        after      = 0;
        was_locked = 1'b0;
        @(posedge lock);
        while (words_to_fall < 0) begin
          @(posedge ck4);
          if (line_silent) after++;
          if (was_locked && lock !== 1'b1) begin
            if (line_silent) words_to_fall = after;
            else             falls++;
          end
          was_locked = (lock === 1'b1);
          if (after > 300) break;
        end
      end
    join
  endtask

  // Set the line's levels before the release, so no stale word counts.
  task automatic reset_device(input logic [7:0] data, input logic [7:0] edges);
    rst_n = 1'b0;
    d8    = data;
    e8    = edges;
    repeat (2) @(posedge ck4);
    rst_n = 1'b1;
    repeat (4) @(posedge ck4);
  endtask

  // -------------------------------------------------------------------- cases
  initial begin
    int words, worst, failures, locked, signal_flags;
    worst        = 0;
    failures     = 0;
    locked       = 0;
    signal_flags = 0;

    // PRBS7 at each word offset
    for (int offset = 0; offset < 16; offset++) begin
      send_prbs(offset, 40, words);
      $write("%0d ", words);
      if (words < 0 || words > 10) failures++;
      if (words > worst || words < 0) worst = (words < 0) ? 999 : words;
    end
    $display("");
    $display("prbs7 offsets: words to lock at most %0d", worst);

    // silent line, every sign pattern
    for (int signs = 0; signs < 256; signs++) begin
      reset_device({2{signs[3:0]}}, {2{signs[7:4]}});
      fork
        begin
          repeat (1400) @(posedge ck4);             // past the 10-tick time-out
        end
        begin
          @(posedge lock) locked++;
        end
      join_any
      disable fork;
      if (no_signal === 1'b1) signal_flags++;
    end
    if (locked != 0 || signal_flags != 256) failures++;
    $display("silent line, 256 sign patterns: locked %0d, no_signal set in %0d", locked, signal_flags);

    // lock held, then lost
    begin
      int falls, words_to_fall;
      hold_then_lose(4000, falls, words_to_fall);
      if (falls != 0 || words_to_fall < 1 || words_to_fall > 80 || host_rdata[15] !== 1'b1) failures++;
      $display("hold: falls on data %0d, words from silence to fall %0d, lock_lost %b",
               falls, words_to_fall, host_rdata[15]);
    end

    $display("lock_failures = %0d", failures);
    if (failures != 0) $fatal(1, "lock_tb failed");
    $finish;
  end

endmodule
