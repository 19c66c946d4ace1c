// GATED EDGES
// An edge on the ref_clk edge that opens the gate is not counted, and one
// on the edge that closes it is, as in fcount's own synchroniser.
realtime gate_open_at = 0.0;
realtime gate_close_at = 0.0;
int      gate_edges = 0;   // div_clk rising edges while the gate is open

always @(posedge div_clk)
  if ($realtime > gate_open_at && $realtime <= gate_close_at) gate_edges++;

// CHECKS
task automatic check(input bit condition, input string what);
  if (!condition) begin
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  end
endtask

// START
// start rises between ref_clk edges. The gate is open from S0 + 3 to
// S0 + 3 + cycles, where S0 is the ref_clk edge after start rises.
task automatic raise_start(input int cycles, output realtime started);
  realtime first_edge;
  @(negedge ref_clk);
  first_edge = $realtime + REF_PERIOD / 2;
  #($urandom(seed) % 9000 / 1000.0);
  start = 1'b1;
  started = $realtime;
  gate_open_at = first_edge + 3 * REF_PERIOD;
  gate_close_at = gate_open_at + cycles * REF_PERIOD;
  gate_edges = 0;
endtask

// DONE
// Flops move just after each edge, so outputs are read 1 ns later.
task automatic await_done(input realtime started, input int budget, input string label);
  int cycles;
  cycles = 0;
  while (done && cycles < 4) begin
    @(posedge ref_clk);
    #1;
    cycles++;
  end
  check(!done, {label, ": done did not fall after start"});

  while (!done && ($realtime - started) < (budget + 4) * REF_PERIOD) begin
    @(posedge ref_clk);
    #1;
  end
  check(done, {label, ": done never rose"});
  check(($realtime - 1 - started) <= budget * REF_PERIOD,
        $sformatf("%s: done %0.1f ns after start, budget %0d cycles", label, $realtime - 1 - started, budget));
endtask

// RESULT
// A negative expected count checks only the gated edges and the flags.
task automatic check_result(input real expected, input string label);
  if (expected >= 0)
    check(count >= expected - 1.0 && count <= expected + 1.0,
          $sformatf("%s: count %0d, expected %0.2f", label, count, expected));
  check(count == gate_edges,
        $sformatf("%s: count %0d, %0d div_clk edges in the gate", label, count, gate_edges));
  check(too_low == (count < limit_low), $sformatf("%s: too_low %b for count %0d, low %0d", label, too_low, count, limit_low));
  check(too_high == (count > limit_high), $sformatf("%s: too_high %b for count %0d, high %0d", label, too_high, count, limit_high));
  check(pass == (!too_low && !too_high), $sformatf("%s: pass %b", label, pass));
endtask

task automatic release_start();
  @(negedge ref_clk);
  start = 1'b0;
  repeat (3) @(negedge ref_clk);
endtask
