// Wrapper of fcount for ngspice d_cosim under Icarus, with static settings from plusargs.
`timescale 1ns / 1ps

// The Icarus shim moves each port through one 32-bit word, so the static
// window and limits come in as plusargs (+window=8 +limit_low=20
// +limit_high=30 in sim_args) and only the live pins are bridged.
module fcount_cosim (
  input  logic [3:0]  in,   // {start, rst_n, div_clk, ref_clk}
  output logic [20:0] out   // {count, done, pass, too_low, too_high, gate}
);

  logic [9:0]  window     = 10'd8;
  logic [15:0] limit_low  = 16'd0;
  logic [15:0] limit_high = 16'hffff;
  logic [15:0] count;
  logic        done;
  logic        pass;
  logic        too_low;
  logic        too_high;

  initial begin
    int value;
    if ($value$plusargs("window=%d", value))     window     = value[9:0];
    if ($value$plusargs("limit_low=%d", value))  limit_low  = value[15:0];
    if ($value$plusargs("limit_high=%d", value)) limit_high = value[15:0];
  end

  fcount counter (
    .ref_clk    (in[0]),
    .div_clk    (in[1]),
    .rst_n      (in[2]),
    .start      (in[3]),
    .window     (window),
    .limit_low  (limit_low),
    .limit_high (limit_high),
    .count      (count),
    .done       (done),
    .pass       (pass),
    .too_low    (too_low),
    .too_high   (too_high)
  );

  // The gate is read from inside the counter so the bench counts exactly the
  // edges that were counted.
  assign out = {count, done, pass, too_low, too_high, counter.gate_sync};

endmodule
