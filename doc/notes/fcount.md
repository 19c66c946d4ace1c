# Frequency counter

fcount counts div_clk rising edges over a window of ref_clk cycles and compares the count with two limits. The sequence runs in the ref_clk domain. Only the gate synchroniser and a Gray-coded counter run on div_clk, and nothing in the ref_clk domain waits for a div_clk edge, so a stopped div_clk still ends in done.

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | tester reference, 50 MHz |
| rst_n | input | asynchronous assert, released through two ref_clk flops |
| start | input | a rising edge starts one measurement |
| div_clk | input | prescaled carrier, asynchronous to ref_clk |
| window[9:0] | input | gate length in ref_clk cycles, 0 behaves as 1 |
| limit_low[15:0], limit_high[15:0] | input | count limits, both inclusive |
| count[15:0] | output | last count, valid while done is high |
| done | output | high from the end of a measurement to the next accepted start |
| pass, too_low, too_high | output | count against the limits, valid with done |

## Sequence

start passes two synchroniser flops and an edge detector. An edge is accepted only when no measurement runs, so a start inside a measurement is dropped, not queued. Cycles below count from S0, the first ref_clk edge that samples start high.

| Edge | Action |
|---|---|
| S0 + 2 | start accepted, clear asserted, done and flags low, window latched |
| S0 + 3 | clear released, gate high |
| S0 + 3 + W | gate low (W = window, or 1 for window 0) |
| S0 + 7 + W | synchronised Gray count converted and loaded into count, flags loaded from the same value, done high |

done therefore rises at most W + 8 cycles after start.

clear is a flop output that resets the counter and both gate synchroniser flops asynchronously. It is released on the edge that raises the gate, while the synchronised gate is still low. The counter cannot move at that edge, so its release needs no timing against div_clk. The counter increments while gate_sync, the gate after two div_clk flops, is high. The binary count is kept beside a registered Gray copy, and only the Gray copy crosses into ref_clk, through two flops a bit.

The sample at S0 + 7 + W holds the count as it stood two ref_clk cycles after the gate fell. The last increment lands on the second div_clk edge after the gate falls, so the count is exact when div_clk runs faster than ref_clk (50 MHz). The prescaled carrier runs at 125 to 187.5 MHz, which leaves a factor of 2.5 at the slow end. A div_clk below 50 MHz can lose its last edge or two.

The flags are compared against the sampled value itself and loaded on the same edge as count and done. The Gray decode and both limit comparisons therefore share one ref_clk cycle, and the longer wait costs no latency.

With limit_low above limit_high every count fails at least one bound, so pass stays low and the flags show which bound failed.

## Cosimulation wrapper

rtl/fcount_cosim.sv wraps fcount for ngspice's d_cosim under Icarus (`simulation="ivlng"`). The Icarus shim moves each port through one 32-bit word, so window and the limits cannot share a vector with the clocks. They are plusargs in sim_args instead (`+window=`, `+limit_low=`, `+limit_high=`, defaults 8, 0 and 65535), and only the live pins are bridged.

| Vector | Bits, most significant first as listed in the instance |
|---|---|
| in[3:0] | start, rst_n, div_clk, ref_clk |
| out[20:0] | count[15] ... count[0], done, pass, too_low, too_high, gate |

gate is gate_sync, the gate exactly as the counter sees it. A bench that counts the div_clk rising edges at which gate is high counts the edges that were counted. The edge that raises gate_sync is not counted by the counter, and the analog gate is still low at that edge because of the cosimulation and bridge delays. The edge that lowers it is counted, and the analog gate is still high there.

tests/cases/cosim_smoke.sp runs the wrapper with plain ngspice from the project root, after `make cosim`. It drives a 50 MHz ref_clk and a 156.25 MHz div_clk from pulse sources through 50 ohm and 20 fF, releases rst_n at 10 ns, raises start at 65 ns with window 8, and prints the count and the gated edges.

| Run | done_ns | cosim_count | gated_edges | cosim_pass (limits 20 to 30) |
|---|---|---|---|---|
| cosim_smoke, ngspice 45 and Icarus 13 | 380.1 | 25 | 25 | 1 |

## Logic bench

tests/logic/fcount_tb.sv runs fcount against a behavioural div_clk of set period. tests/logic/fcount_model_tb.sv runs the fcount inside belcross_model on the model's own div_clk. scripts/logic.sh runs both benches and the reset test under Icarus, in parallel, and adds the failures of every run into one figure. A run that ends without its figure stops the script with an error, and every error line in a log counts as a failure.

Each measurement checks that done falls after start and rises within W + 8 cycles, that count is within one of W x 20 ns / period, and that every flag agrees with the count and limits. The bench also counts the div_clk rising edges from S0 + 3 to S0 + 3 + W itself, and count must equal that number. This holds exactly in simulation at any div_clk above 50 MHz, and it catches a window one cycle long or short even where one cycle is worth about one count.

The behavioural cases are:

- div_clk periods of 8.0, 6.4, 5.3333 and 6.9881 ns with windows of 8, 37, 128 and 1023
- slow div_clk periods of 12.5, 15.1, 17.3 and 19.2 ns (80 to 52 MHz) with the same windows
- the production window at 2.5 GHz (400 counts, limits 399 to 401)
- a long window followed by a short one at a lower frequency, for the clear
- div_clk stopped low and stopped high (0 counts and too_low)
- a count equal to both limits, inside, under and over the limits
- reversed limits with the count below both, between and above both
- window 0 and window 1
- a second start edge during the gate, which must neither restart nor queue
- rst_n during a measurement, which must clear the outputs at once

The model bench uses the production window throughout. It measures the macro disabled first, which must read 0 and too_low within W + 8 cycles. It then enables the macro at each band code, waits at most 100 cycles for locked, and measures at Vtune 0.2, 0.5, 0.9 and 1.6 V. The expected count is carrier_hz / 16 x 2.56 us, and the limits are placed inside, under and over it in turn. It runs three times, on the plan's tank (1.92 nH) and with the inductance set to 2.61 nH and 1.47 nH. Together the runs reach 1978 to 3020 MHz, and logic.sh fails the bench if they do not span 2000 to 3000 MHz.

The bench needs only the tank inductance of each run, so it writes it into the model from its own plusarg (`+inductance_h=`) rather than a parameter file.

tests/logic/fcount_reset_tb.sv holds rst_n low with every input unknown, then releases it with random inputs and running clocks, and counts the outputs still unknown 20 cycles later.

| Run | failures | reset_unknowns |
|---|---|---|
| `sh scripts/logic.sh` (RTL, Icarus 13) | 0 | 0 |
| with tests/faults/window_counter_short.patch | 217 | 0 |
| with the earlier sample at S0 + 6 + W | 17 | 0 |
| on a copy without the reset of count | 2 | 1 |

## Design failures

- The first wrapper carried window and the limits in a 46-bit input vector. Every bit above bit 31 reached Icarus as x or z, because the shim holds each port in one 32-bit word. We moved the static inputs to plusargs.
- The start synchroniser first reset to ones, so that a start held high through reset would not start a measurement. The smoke test raised start on the first ref_clk edge after reset, the synchroniser never saw it low, and no measurement ran. It now resets to zeros, and a start that is high at reset release starts one measurement.
- In an ngspice control block, `let x = a > b` redirects the output to a file named b. The smoke test compares with `gt`.
- The bench first read done on the ref_clk edge, before the flops had moved, and so measured every latency one cycle long. It now reads the outputs 1 ns after the edge.
- The count was first sampled one ref_clk cycle after the gate fell and loaded a cycle before the flags, so it was exact only above 100 MHz. The slow div_clk case lost the last increment in 11 of its 16 measurements (17 failed checks). The sample now waits one more cycle, and the count and flags are loaded together, so done still rises at S0 + 7 + W.
- Icarus rounds each half period of the behavioural div_clk to 1 ps, so 5.3333 ns runs as 5.334 ns. A window of 128 at that period read 479 against an expected 480.0 once the cases before it had moved the div_clk phase, and the bench now computes the expected count from the rounded period.
- A ring that never started was taken to read too_high, from an estimate of the free-running prescaler at 310 to 360 MHz. A scratch run of the extracted carrier path with no loop signal (deck not kept) gave div_clk at 309 MHz at ss_hot, 358 MHz at tt and 438 MHz at ff_cold. Every one of these is above the 200 MHz for which the counter's timing is closed, and no run has counted a free-running chain, so too_high for a dead ring is not shown. No fix yet. A counter case from a free-running chain, or a faster div_clk constraint, is review row M5.
