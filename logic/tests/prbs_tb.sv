// =============================================================================
// prbs_tb.sv    generator into checker, flipped bits, silent line
// =============================================================================
`timescale 1ps/1ps
module prbs_tb;

  localparam int WORDS = 64;
  localparam int BITS  = WORDS * 16;

  // ------------------------------------------------------------------- device
  logic        clock = 1'b0, reset_n = 1'b0, long_sequence = 1'b0;
  logic [15:0] received = '0, generated;
  logic [4:0]  errors;

  always #4000 clock = !clock;

  prbs dut (.*);

  // ---------------------------------------------------------------- reference
  // bench transmitter
  logic line [BITS];
  logic sent [BITS];

  task automatic make_sequence(input logic long);
    logic history [31];
    for (int i = 0; i < 31; i++) history[i] = 1'b1;
    for (int k = 0; k < BITS; k++) begin
      sent[k] = long ? history[30 - 27] ^ history[30 - 30] : history[30 - 5] ^ history[30 - 6];
      for (int i = 0; i < 30; i++) history[i] = history[i + 1];
      history[30] = sent[k];
    end
  endtask

  // serial checker, all-zero rule
  function automatic int serial_errors(input logic long);
    int n = 0, span;
    logic zero;
    span = long ? 31 : 7;
    for (int k = 32; k < BITS; k++) begin
      zero = 1'b1;
      for (int i = 1; i <= span; i++) if (line[k - i]) zero = 1'b0;
      if (zero || line[k] != (long ? line[k - 28] ^ line[k - 31] : line[k - 6] ^ line[k - 7])) n++;
    end
    return n;
  endfunction

  // ---------------------------------------------------------------------- run
  // words 0 and 1 uncounted
  task automatic run_line(output int counted);
    counted = 0;
    for (int w = 0; w < WORDS; w++) begin
      @(negedge clock);
      for (int i = 0; i < 16; i++) received[i] = line[16 * w + i];
      @(posedge clock);
      #1;
      if (w >= 2) counted += int'(errors);
    end
  endtask

  int failures = 0;

  task automatic expect_count(input string name, input int got, input int want);
    $display("%-34s errors %5d  expected %5d  %s", name, got, want, got == want ? "pass" : "FAIL");
    if (got != want) failures++;
  endtask

  initial begin
    int got, generator_miss, flip_miss;
    repeat (2) @(posedge clock);
    reset_n = 1'b1;

    for (int long = 0; long < 2; long++) begin
      string name;
      name = long ? "PRBS31" : "PRBS7";
      long_sequence = long[0];
      make_sequence(long[0]);

      // generator against the bench sequence
      reset_n = 1'b0; #100; reset_n = 1'b1;
      generator_miss = 0;
      for (int w = 0; w < WORDS; w++) begin
        @(posedge clock); #1;
        for (int i = 0; i < 16; i++) if (generated[i] !== sent[16 * w + i]) generator_miss++;
      end
      expect_count({name, " generator against bench"}, generator_miss, 0);

      // clean line
      for (int k = 0; k < BITS; k++) line[k] = sent[k];
      run_line(got);
      expect_count({name, " clean"}, got, 0);

      // one flipped bit in each word position
      flip_miss = 0;
      for (int p = 0; p < 16; p++) begin
        for (int k = 0; k < BITS; k++) line[k] = sent[k];
        line[16 * 20 + p] = !line[16 * 20 + p];
        run_line(got);
        if (got != serial_errors(long[0])) flip_miss++;
        if (p == 5) expect_count({name, " one flip, three places"}, got, 3);
      end
      expect_count({name, " flips against serial checker"}, flip_miss, 0);

      // silent line and stuck line
      for (int k = 0; k < BITS; k++) line[k] = 1'b0;
      run_line(got);
      expect_count({name, " all zero"}, got, 16 * (WORDS - 2));
      for (int k = 0; k < BITS; k++) line[k] = 1'b1;
      run_line(got);
      expect_count({name, " all one"}, got, 16 * (WORDS - 2));
    end

    $display("prbs_failures = %0d", failures);
    if (failures != 0) $fatal(1, "prbs_tb failed");
    $finish;
  end

endmodule
