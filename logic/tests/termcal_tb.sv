// =============================================================================
// termcal_tb.sv    termination search against a behavioural comparator
// =============================================================================
`timescale 1ps/1ps
module termcal_tb;

  // ------------------------------------------------------------------- device
  logic       clock = 1'b0, reset_n = 1'b0, start = 1'b0, tick = 1'b0;
  logic       cal_q = 1'b0, comparator;
  logic [4:0] term;
  logic       cal_clk, done, timeout;

  always #4000 clock = !clock;                     // word clock at lock

  level_synchroniser comparator_crossing (
    .clock, .reset_n, .level_in(cal_q), .level_out(comparator)
  );

  termcal dut (
    .clock, .reset_n, .start, .tick, .cal_q(comparator),
    .host_write(1'b0), .host_code(5'd0), .term, .cal_clk, .done, .timeout
  );

  // tick every 128 words
  int tick_phase = 0;
  always @(posedge clock) begin
    tick_phase <= (tick_phase == 127) ? 0 : tick_phase + 1;
    tick       <= (tick_phase == 127);
  end

  // --------------------------------------------------------------- comparator
  // Drive the comparator unknown for 2 ns after cal_clk falls, so a read in
  // that window breaks the search.
  real target, noise = 0.0;

  always @(negedge cal_clk) begin
    cal_q = 1'bx;
    #2000 cal_q = (real'(term) + noise * (real'($urandom_range(2000)) / 1000.0 - 1.0) < target);
  end

  // -------------------------------------------------------------------- cases
  int failures = 0;

  task automatic calibrate(input real at, input int want_code, input bit want_timeout,
                           input bit verbose);
    realtime began;
    target = at;
    @(negedge clock) start = 1'b1;
    @(negedge clock) start = 1'b0;
    began = $realtime;
    wait (done === 1'b1);
    if (term !== want_code[4:0] || timeout !== want_timeout) begin
      failures++;
      $display("target %5.1f  code %0d timeout %b  expected %0d %b  FAIL",
               at, term, timeout, want_code, want_timeout);
    end else if (verbose) begin
      $display("target %5.1f  code %2d  timeout %b  in %6.2f us  pass",
               at, term, timeout, ($realtime - began) / 1.0e6);
    end
  endtask

  initial begin
    repeat (3) @(posedge clock);
    reset_n = 1'b1;
    repeat (3) @(posedge clock);

    // middle code, then every bracket in the range
    calibrate(12.5, 13, 1'b0, 1'b1);
    for (int c = 0; c < 31; c++) calibrate(real'(c) + 0.5, c + 1, 1'b0, 1'b0);
    $display("targets 0.5 to 30.5 by 1: %0d misses", failures);

    // noisy comparator, 20 runs
    noise = 0.7;
    for (int run = 0; run < 20; run++) begin
      target = 12.5;
      @(negedge clock) start = 1'b1;
      @(negedge clock) start = 1'b0;
      wait (done === 1'b1);
      if (timeout !== 1'b0 || term < 5'd12 || term > 5'd14) begin
        failures++;
        $display("noisy comparator: code %0d timeout %b  FAIL", term, timeout);
      end
    end
    noise = 0.0;
    $display("noisy comparator, 20 runs: %0d misses in all so far", failures);

    // reference outside trim range
    calibrate(40.0, 31, 1'b1, 1'b1);
    calibrate(-5.0, 0,  1'b1, 1'b1);

    $display("termcal_failures = %0d", failures);
    if (failures != 0) $fatal(1, "termcal_tb failed");
    $finish;
  end

endmodule
