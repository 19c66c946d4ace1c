// MODEL PINS
// test_en starts low and the window at the production 128 cycles; a bench
// changes them in its own initial block.
logic        en = 1'b0;
logic        test_en = 1'b0;
logic [1:0]  band = 2'b01;
real         vtune = 0.9;
logic        div_clk;
real         carrier_hz;
real         swing_vpp;
real         det_out;
logic        locked;
logic        ref_clk = 1'b0;
logic        rst_n = 1'b0;
logic        start = 1'b0;
logic [9:0]  window = 10'd128;
logic [15:0] limit_low = 16'd0;
logic [15:0] limit_high = 16'hffff;
logic [15:0] count;
logic        done;
logic        pass;
logic        too_low;
logic        too_high;
