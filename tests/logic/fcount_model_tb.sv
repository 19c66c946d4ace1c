`timescale 1ns / 1ps

module fcount_model_tb;

  localparam real REF_PERIOD = 20.0;
  localparam int  WINDOW = 128;        // production gate, 2.56 us
  localparam int  LOCK_CYCLES = 100;   // ref_clk cycles allowed from en to locked
  localparam int  OFF_CYCLES = 5;      // en low between band codes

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
  logic [9:0]  window = WINDOW;
  logic [15:0] limit_low = 16'd0;
  logic [15:0] limit_high = 16'hffff;
  logic [15:0] count;
  logic        done;
  logic        pass;
  logic        too_low;
  logic        too_high;

  int  failures = 0;
  int  seed = 5;
  real carrier_low_hz = 1.0e12;
  real carrier_high_hz = 0.0;

  realtime gate_open_at = 0.0;
  realtime gate_close_at = 0.0;
  int      gate_edges = 0;   // div_clk rising edges while the gate is open

  belcross_model model (.*);

  // CLOCK
  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  // GATED EDGES
  always @(posedge div_clk)
    if ($realtime > gate_open_at && $realtime <= gate_close_at) gate_edges++;

  // CHECKS
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // One production-window measurement, timed and checked as in fcount_tb.
  task automatic measure(input int low, input int high, input real expected,
                         input string label);
    realtime started;
    realtime first_edge;
    int      cycles;

    limit_low = low;
    limit_high = high;
    @(negedge ref_clk);
    first_edge = $realtime + REF_PERIOD / 2;
    #($urandom(seed) % 9000 / 1000.0);
    start = 1'b1;
    started = $realtime;
    gate_open_at = first_edge + 3 * REF_PERIOD;
    gate_close_at = gate_open_at + WINDOW * REF_PERIOD;
    gate_edges = 0;

    cycles = 0;
    while (done && cycles < 4) begin
      @(posedge ref_clk);
      #1;
      cycles++;
    end
    check(!done, {label, ": done did not fall after start"});

    while (!done && ($realtime - started) < (WINDOW + 12) * REF_PERIOD) begin
      @(posedge ref_clk);
      #1;
    end
    check(done, {label, ": done never rose"});
    check(($realtime - 1 - started) <= (WINDOW + 8) * REF_PERIOD,
          $sformatf("%s: done %0.1f ns after start", label, $realtime - 1 - started));

    check(count >= expected - 1.0 && count <= expected + 1.0,
          $sformatf("%s: count %0d, expected %0.2f", label, count, expected));
    check(count == gate_edges,
          $sformatf("%s: count %0d, %0d div_clk edges in the gate", label, count, gate_edges));
    check(too_low == (count < limit_low), $sformatf("%s: too_low %b", label, too_low));
    check(too_high == (count > limit_high), $sformatf("%s: too_high %b", label, too_high));
    check(pass == (!too_low && !too_high), $sformatf("%s: pass %b", label, pass));

    @(negedge ref_clk);
    start = 1'b0;
    repeat (3) @(negedge ref_clk);
  endtask

  // Enable the macro at one band code and wait for lock.
  task automatic enable(input int code);
    int cycles;

    en = 1'b0;
    repeat (OFF_CYCLES) @(posedge ref_clk);
    band = code;
    en = 1'b1;
    cycles = 0;
    while (locked !== 1'b1 && cycles < LOCK_CYCLES) begin
      @(posedge ref_clk);
      cycles++;
    end
    check(locked === 1'b1, $sformatf("code %0d: not locked %0d cycles after en", code, LOCK_CYCLES));
  endtask

  real vtunes [4] = '{0.2, 0.5, 0.9, 1.6};   // V
  real expected;
  int  nearest;
  int  limit_case = 0;
  string label;

  real inductance_h;

  initial begin
    // TANK
    // The tank inductance is written here, not through +model_params, because
    // Icarus 13 takes the first branch of the model's case on a string name
    // for every name in the file.
    #1;
    if ($value$plusargs("inductance_h=%f", inductance_h)) model.inductance_h = inductance_h;

    // RESET
    #34 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // MACRO DISABLED
    measure(1, 1000, 0.0, "macro disabled");
    check(count == 0 && too_low && !pass, "macro disabled: not read as 0 and too_low");

    // BAND CODES AND VTUNE
    // The limits sit inside, above and below the expected count in turn.
    for (int code = 0; code < 4; code++) begin
      enable(code);
      foreach (vtunes[v]) begin
        vtune = vtunes[v];
        repeat (2) @(posedge ref_clk);
        expected = carrier_hz / 16.0 * WINDOW * REF_PERIOD * 1.0e-9;
        nearest = $rtoi(expected + 0.5);
        if (carrier_hz < carrier_low_hz) carrier_low_hz = carrier_hz;
        if (carrier_hz > carrier_high_hz) carrier_high_hz = carrier_hz;
        label = $sformatf("code %0d vtune %0.1f V carrier %0.1f MHz", code, vtune, carrier_hz / 1.0e6);

        case (limit_case)
          0: begin
            measure(nearest - 2, nearest + 2, expected, {label, ", inside"});
            check(pass && !too_low && !too_high, {label, ": not inside its limits"});
          end
          1: begin
            measure(nearest + 3, nearest + 40, expected, {label, ", under limit_low"});
            check(!pass && too_low && !too_high, {label, ": not under limit_low"});
          end
          default: begin
            measure(nearest - 40, nearest - 3, expected, {label, ", over limit_high"});
            check(!pass && !too_low && too_high, {label, ": not over limit_high"});
          end
        endcase
        limit_case = (limit_case + 1) % 3;
      end
    end
    en = 1'b0;

    $display("carrier_low_mhz = %0.1f", carrier_low_hz / 1.0e6);
    $display("carrier_high_mhz = %0.1f", carrier_high_hz / 1.0e6);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
