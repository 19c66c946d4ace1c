// Model bench driver: the model's carrier at listed points, and counts over the production window.
`timescale 1ns / 1fs

module belcross_model_tb;

  localparam real REF_PERIOD = 20.0;
  localparam int  PRODUCTION_WINDOW = 128;
  localparam int  DIV_CYCLES = 64;           // div_clk periods a frequency reading

  `include "belcross_model_pins.svh"

  belcross_model dut (.*);

  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  // Enable at one point and wait for lock.
  task automatic settle(input int code, input real volts);
    en = 1'b0;
    #20;
    band = code;
    vtune = volts;
    en = 1'b1;
    wait (locked === 1'b1);
    #1;
  endtask

  // div_clk frequency over DIV_CYCLES periods, as a carrier
  task automatic read_carrier(output real hertz);
    realtime first;
    @(posedge div_clk);
    first = $realtime;
    repeat (DIV_CYCLES) @(posedge div_clk);
    hertz = 16.0 * DIV_CYCLES / (($realtime - first) * 1e-9);
  endtask

  string  path;
  integer file;
  integer code;
  real    volts;
  real    hertz;
  real    expected;

  initial begin
    test_en = 1'b1;

    // CARRIER AT THE CHECK POINTS
    if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%d %f", code, volts) == 2) begin
      settle(code, volts);
      read_carrier(hertz);
      $display("point: code %0d vtune %0.4f model_hz %0.6e swing_vpp %0.4f det_v %0.4f",
               code, volts, hertz, swing_vpp, det_out);
    end
    if (!$feof(file)) $fatal(1, "unreadable line in %s", path);
    $fclose(file);

    // PRODUCTION WINDOW AT EVERY CODE
    if (!$value$plusargs("count_vtune=%f", volts)) $fatal(1, "no +count_vtune");
    for (code = 0; code < 4; code++) begin
      settle(code, volts);
      rst_n = 1'b0;
      #30 rst_n = 1'b1;
      repeat (4) @(posedge ref_clk);
      #7 start = 1'b1;
      wait (done === 1'b1);
      expected = carrier_hz / 16.0 * PRODUCTION_WINDOW * REF_PERIOD * 1e-9;
      $display("count: code %0d vtune %0.4f count %0d expected %0.3f", code, volts, count, expected);
      start = 1'b0;
    end
    $finish;
  end

endmodule
