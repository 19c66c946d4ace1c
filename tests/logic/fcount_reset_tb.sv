`timescale 1ns / 1ps

module fcount_reset_tb;

  logic        ref_clk;
  logic        div_clk;
  logic        rst_n;
  logic        start;
  logic [9:0]  window;
  logic [15:0] limit_low;
  logic [15:0] limit_high;
  logic [15:0] count;
  logic        done;
  logic        pass;
  logic        too_low;
  logic        too_high;

  logic [4:0] unknown = '0;   // count, done, pass, too_low, too_high
  int         seed = 11;
  bit         clocks_on = 1'b0;

  fcount dut (.*);

  task automatic survey();
    unknown |= {$isunknown(count), $isunknown(done), $isunknown(pass),
                $isunknown(too_low), $isunknown(too_high)};
  endtask

  // CLOCKS
  initial begin
    wait (clocks_on);
    ref_clk = 1'b0;
    forever #10 ref_clk = !ref_clk;
  end

  initial begin
    wait (clocks_on);
    div_clk = 1'b0;
    forever #3.2 div_clk = !div_clk;
  end

  initial begin
    // RESET WITH EVERY INPUT UNKNOWN
    {ref_clk, div_clk, start, window, limit_low, limit_high, rst_n} = 'x;
    #5 rst_n = 1'b0;
    #20 survey();

    // RELEASE WITH RANDOM INPUTS AND RUNNING CLOCKS
    start = $urandom(seed);
    window = $urandom(seed);
    limit_low = $urandom(seed);
    limit_high = $urandom(seed);
    clocks_on = 1'b1;
    #(100 + $urandom(seed) % 20) rst_n = 1'b1;
    repeat (20) @(posedge ref_clk);
    #1 survey();

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
