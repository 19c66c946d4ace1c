`timescale 1ns / 1ps

module fcount_model_tb;

  localparam real REF_PERIOD = 20.0;
  localparam int  WINDOW = 128;        // production gate, 2.56 us
  localparam int  LOCK_CYCLES = 100;   // ref_clk cycles allowed from en to locked
  localparam int  OFF_CYCLES = 5;      // en low between band codes

  `include "belcross_model_pins.svh"

  int  failures = 0;
  int  seed = 5;
  real carrier_low_hz = 1.0e12;
  real carrier_high_hz = 0.0;

  belcross_model model (.*);

  // CLOCK
  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  `include "measurement.svh"

  // One production-window measurement, timed and checked as in fcount_tb.
  task automatic measure(input int low, input int high, input real expected,
                         input string label);
    realtime started;

    limit_low = low;
    limit_high = high;
    raise_start(WINDOW, started);
    await_done(started, WINDOW + 8, label);
    check_result(expected, label);
    release_start();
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
