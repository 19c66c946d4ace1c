`timescale 1ns / 1ps

module fcount_tb;

  localparam real REF_PERIOD = 20.0;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [9:0]  window = 10'd8;
  logic [15:0] limit_low = 16'd0;
  logic [15:0] limit_high = 16'hffff;
  logic [15:0] count;
  logic        done;
  logic        pass;
  logic        too_low;
  logic        too_high;

  real div_period = 6.4;   // ns
  bit  div_running = 1'b1;
  bit  div_stop_level = 1'b0;
  int  failures = 0;
  int  seed = 7;

  fcount dut (.*);

  // CLOCKS
  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  initial forever begin
    if (div_running) begin
      #(div_period / 2) div_clk = !div_clk;
    end else begin
      div_clk = div_stop_level;
      #1;
    end
  end

  `include "measurement.svh"

  function automatic int effective_window(input logic [9:0] value);
    return (value == 0) ? 1 : value;
  endfunction

  // One measurement: wait for done and check its latency, the count and the flags.
  task automatic measure(input int window_value, input int low, input int high,
                         input real expected, input string label,
                         output int measured);
    realtime started;

    window = window_value;
    limit_low = low;
    limit_high = high;
    raise_start(effective_window(window_value), started);
    await_done(started, effective_window(window_value) + 8, label);
    measured = count;
    check_result(expected, label);
    release_start();
  endtask

  function automatic real expected_count(input int window_value, input real period);
    real generated;
    generated = 2.0 * $rtoi(period * 500.0 + 0.5) / 1000.0;
    return effective_window(window_value) * REF_PERIOD / generated;
  endfunction

  int  measured;
  int  done_rises;
  real frequencies [4] = '{8.0, 6.4, 5.3333, 6.9881};   // div_clk periods, ns
  int  windows [4] = '{8, 37, 128, 1023};
  real slow_periods [4] = '{12.5, 15.1, 17.3, 19.2};   // ns

  always @(posedge done) done_rises++;

  initial begin
    // RESET
    #35 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    check(!done && count == 0, "outputs not cleared by reset");

    // COUNTS OVER FREQUENCY AND WINDOW
    foreach (frequencies[f])
      foreach (windows[w]) begin
        div_period = frequencies[f];
        measure(windows[w], 0, 16'hffff, expected_count(windows[w], div_period),
                $sformatf("count period %0.4f ns window %0d", div_period, windows[w]), measured);
        check(pass && !too_low && !too_high, "open limits did not pass");
      end

    // PRODUCTION WINDOW AT 2.5 GHZ
    div_period = 6.4;
    measure(128, 399, 401, 400.0, "production window", measured);

    // SLOW DIV_CLK
    // Between 50 and 100 MHz the last counted edge can come more than one
    // ref_clk cycle after the gate falls, and the sample must wait for it.
    // Each window lands on a different div_clk phase.
    foreach (slow_periods[p])
      foreach (windows[w]) begin
        div_period = slow_periods[p];
        measure(windows[w], 0, 16'hffff, expected_count(windows[w], div_period),
                $sformatf("slow period %0.3f ns window %0d", div_period, windows[w]), measured);
      end

    // CLEAR BETWEEN MEASUREMENTS
    div_period = 5.3333;
    measure(128, 0, 16'hffff, expected_count(128, div_period), "clear, first", measured);
    div_period = 8.0;
    measure(16, 0, 16'hffff, expected_count(16, div_period), "clear, second", measured);

    // STOPPED DIV_CLK
    div_running = 1'b0;
    div_stop_level = 1'b0;
    measure(8, 1, 100, 0.0, "stopped low", measured);
    check(count == 0 && too_low && !pass, "stopped low: not read as 0 and too_low");
    div_stop_level = 1'b1;
    measure(128, 1, 100, 0.0, "stopped high", measured);
    check(count == 0 && too_low && !pass, "stopped high: not read as 0 and too_low");

    // LIMIT BOUNDARIES ON AN EXACT ZERO
    measure(8, 0, 0, 0.0, "zero on both limits", measured);
    check(pass && !too_low && !too_high, "count equal to both limits did not pass");
    measure(8, 1, 0, 0.0, "zero, reversed limits", measured);
    check(!pass && too_low && !too_high, "zero under reversed limits: wrong flags");
    div_running = 1'b1;

    // FLAGS
    div_period = 6.4;
    measure(20, 50, 80, 62.5, "inside limits", measured);
    check(pass && !too_low && !too_high, "62 within 50..80 did not pass");
    measure(20, 70, 80, 62.5, "under limit_low", measured);
    check(!pass && too_low && !too_high, "62 against 70..80: wrong flags");
    measure(20, 40, 55, 62.5, "over limit_high", measured);
    check(!pass && !too_low && too_high, "62 against 40..55: wrong flags");

    // REVERSED LIMITS
    measure(8, 100, 50, 25.0, "reversed, below both", measured);
    check(!pass && too_low && !too_high, "25 against 100..50: wrong flags");
    measure(20, 100, 50, 62.5, "reversed, between", measured);
    check(!pass && too_low && too_high, "62 against 100..50: wrong flags");
    measure(40, 100, 50, 125.0, "reversed, above both", measured);
    check(!pass && !too_low && too_high, "125 against 100..50: wrong flags");

    // WINDOW 0
    measure(0, 0, 16'hffff, expected_count(0, div_period), "window 0", measured);
    measure(1, 0, 16'hffff, expected_count(1, div_period), "window 1", measured);

    // START WHILE BUSY
    // A second start edge inside the gate must neither restart nor queue a
    // measurement.
    window = 64;
    limit_low = 0;
    limit_high = 16'hffff;
    @(negedge ref_clk);
    start = 1'b1;
    done_rises = 0;
    repeat (20) @(negedge ref_clk);
    start = 1'b0;
    repeat (3) @(negedge ref_clk);
    start = 1'b1;
    repeat (64 + 8) @(negedge ref_clk);
    check(done && done_rises == 1, "start while busy: first measurement did not finish on time");
    check(count >= expected_count(64, div_period) - 1 && count <= expected_count(64, div_period) + 1,
          $sformatf("start while busy: count %0d", count));
    repeat (64 + 20) @(negedge ref_clk);
    check(done && done_rises == 1, "start while busy: a second measurement ran");
    start = 1'b0;
    repeat (3) @(negedge ref_clk);

    // RESET DURING A MEASUREMENT
    window = 128;
    start = 1'b1;
    repeat (30) @(negedge ref_clk);
    rst_n = 1'b0;
    #1;
    check(!done && count == 0 && !pass && !too_low && !too_high, "reset did not clear the outputs at once");
    start = 1'b0;
    #50 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    div_period = 6.4;
    measure(8, 0, 16'hffff, 25.0, "after reset", measured);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
