# System bench

The system bench runs the whole macro as transistors, one instance of `belcross` on the corner's supply, with the controller in d_cosim on its 8-cycle window. Every block is enabled (en and test_en high), the band code is 01 and Vtune sits at 0.9 V through 1 kohm. Each output carries its next stage: 50 fF on clk_p and clk_n, 50 fF and the counter's input bridge on div_clk, and the tester's 5 pF and 1 Mohm on det_out.

| Stimulus | Source |
|---|---|
| iref | 200 uA dc from the supply node, 1 Mohm across it |
| en, test_en, band0 | supply through 100 ohm |
| band1 | ground through 100 ohm |
| ref_clk | 50 MHz, rising edges at 0, 20, 40 ns and so on, 100 ps edges through 50 ohm |
| rst_n | released at 10 ns |
| start | rises at 65 ns, between two ref_clk edges |

The counter runs with window 8 and limits 20 and 30, so a carrier near 2.5 GHz gives about 25 counts and pass high. done rises near 380 ns and the run ends at 420 ns.

## Second window count

count_error compares the count with the div_clk edges that ngspice sees while the counter's own synchronised gate is high, so it cannot see a window of the wrong length, a slipped synchroniser or an edge lost in the bridge. The bench also writes ref_clk, start and div_clk to window.dat, and scripts/window.py counts the div_clk rising edges between the ref_clk edges that open and close the window, S0 + 3 and S0 + 3 + window, where S0 is the first ref_clk edge after start rises. window_count_error is the count less that number, as a magnitude, and its row holds it within one count at every corner. With start at 65 ns the window runs from the edge at 140 ns to the one at 300 ns, and a carrier near 2.5 GHz puts 25 div_clk edges in it. The counter's own synchroniser delays its window by two div_clk periods at both ends, so the two counts may differ by one. tests/test_window.py checks the window's edges against a synthetic run, a window of 16 against one of 8, rising against falling div_clk edges, a start after a ref_clk edge, and missing or garbled input.

## Time step and Newton tolerance

The main run steps at 5 ps at most and runs at reltol 1e-5. At ngspice's default reltol of 1e-3 each point's Newton residue collected on the varactor channels, behind their 246 kohm, and the whole macro's carrier read 0.29% low at 5 ps and drifted down by 1.35 MHz every 40 ns. At 1e-5 the 5 ps reading lies within 0.05% of a 2.5 ps run's (doc/notes/convergence.md). The counter's code models would force trtol to 1, so xtrtol is set to keep the default step control. The run's points lie closer than six significant digits of time, and the waveform tables are written with twelve.

## Settled start

The ring starts from its settled state with en high in the operating point. The eight slab ends are held at the oscillating tank mean through the operating point and released at about 15 ps, and a 0.8 pC impulse on every end (A ends up, B ends down) starts the desired mode. The MIM-coupled nodes (nfet gates and varactor channels) then begin charged as they are in the settled oscillation.

The tank mean comes from a 30 ns run of the same deck from the quiet operating point, averaged over its last 15 ns. That run is a second ngspice process, for the reasons given under Bench failures. In the tank mean run at tt (schematic) the quiet slab ends sat at 1.00 V in the operating point and the oscillating mean was 1.19 V, far too large a step to leave to the bias resistors.

The bench prints how far one nfet gate (xcore0.gate_p) and one varactor channel (xvar0.chan_p) sit from their bias lines (vgn, vch), as cycle means over the same whole div_clk periods as the supply current.

## Results

Schematic, system bench, one run at each corner. The block schematics were being edited while these runs were made, so tt and ss_cold come from the blocks as they stood at 05:25 and ss_hot and ff_cold from a later state at about 05:27.

| Corner | f_carrier_mhz | divide_count | div_high_pct | div_low_pct | count | count_error | done_ns | idd_ma | gate_offset_mv | channel_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2499.8 | 16 in all 58 periods | 100 | 0 | 25 | 0 | 380.08 | 13.00 | 0.19 | 4.4 |
| ss_cold | 2426.8 | 16 in all 57 periods | 100 | 0 | 24 | 0 | 380.08 | 12.93 | 0.34 | 8.2 |
| ss_hot | 2388.2 | 16 in all 55 periods | 100 | 0 | 23 | 0 | 380.07 | 12.99 | 0.19 | 2.9 |
| ff_cold | 2623.1 | 16 in all 61 periods | 100 | 0 | 26 | 0 | 380.08 | 12.96 | 0.16 | 1.6 |

pass was high at every corner. The carrier row and the supply current row apply at tt only. The carrier at the other corners is printed for the record at code 01, where the band code that a slow or fast part would use is not selected.

A whole run takes about 2 minutes of wall time at each corner on one thread, of which the tank mean run is about 20 seconds.

For comparison we ran the tt case (schematic) from a plain start (en high in the operating point, seeded, no hold) on a scratch copy of the deck, beside a run of the deck itself on the same blocks (as they stood at 05:30). The plain start read 2424.0 MHz against 2497.9 MHz from the settled start, which would miss the carrier row. Over the supply current's periods its varactor channel sat 88 mV above its line (7 mV from the settled start), and the gate line vgn itself had been pulled 0.15 V above its settled level. The carrier row therefore depends on the settled start.

## Bench failures

- The first version ran the tank mean run and the main run in one ngspice process, with `alterparam` and `reset` between them. Icarus can run only once in a process, so the counter of the main run reported "This VVP simulation has already run and can not be reused" and came up with no ports. Leaving the counter out of the short run with `.if` failed too, because `.if` makes ngspice evaluate the kit's unused models, whose parameters are never defined. We now run the short run as a second ngspice on the deck (`-D tank_run`), which writes the mean into tank_mean.cmd for the main run to source.
- The gated edges were first counted as in the cosimulation smoke test, with a `meas` loop that stops on the first edge it cannot find. signoff treats that last failed measure as an error, because later lines use its name. The edges are now found from the sampled div_clk and gate vectors, with no measure that can fail.
- With the main run at 2.5 ps and the default Newton tolerance, one CI run on a clean clone of commit 0444dff, which shared the machine with four other simulations, voided every system row: ngspice had not finished after the bench's 10-minute bound at any corner. The run now steps at 5 ps at reltol 1e-5 (about 4 minutes alone at tt), and its bound is 40 minutes, so a machine three times slower still finishes it. The pnoise and model benches' bounds went to 90 and 120 minutes for the same reason.
