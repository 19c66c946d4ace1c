# belcross

belcross is a 2.5 GHz LC VCO hard macro in SKY130 for the quarter-rate clock of a 10 Gb/s
optical-link transceiver. Four complementary cross-coupled cores sit at the corners of a
square of four slab inductors (the circular geometry of Aparicio and Hajimiri), a centre
cross ties the slab mid-points, and dampers at the mid-points and a star at the slab ends
take the loop gain of the parasitic modes away. A pick-up loop inside the square feeds a
CML buffer (clk_p, clk_n) and a divide-by-16 prescaler (div_clk). A peak detector and a
frequency counter form a test mode that a production tester reads through one analog pin
and a few CMOS pins.

The active ring and the carrier path are drawn. Nine leaves are Magic scripts under
`layout/`: the ring's core_pair, varactor_pair, band_bank and tail_mirror, and the carrier
path's cml_buffer, cml_divider_first, cml_divider_second, cml_to_cmos and tspc_divider. Each
passes DRC and LVS and enters every bench as a netlist extracted from its layout. ring_bias,
the dampers, the corner star and the detector are transistor schematics with estimated
wire loads, and the tank is a lumped model that is never drawn. The counter is
synthesisable SystemVerilog, simulated in ngspice through d_cosim.

In the block diagram the drawn leaves are marked with an asterisk.

```
 iref  en  vtune  band[1:0]
   |    |    |       |
 ring_bias + tail_mirror* --+-------+----------------------------+
   |          |       |                             |
 4 x [core_pair* + varactor_pair* + band_bank*] <--> tank: 4 slabs, cross, star lines, pick-up loop
   |                                               + 4 x mode_damper + 8 x corner_star
   |                                                  |
 peak_detector (slab 0) + 3 x detector_dummy      cml_buffer* --> clk_p, clk_n
   |                                                  |
 det_out   cml_divider_first* --> cml_divider_second* --> cml_to_cmos* --> 2 x tspc_divider* --> div_clk
                                                                                                  |
     ref_clk, rst_n, start, window, limit_low, limit_high --> fcount --> count, done, pass, too_low, too_high
```

## Results

Every figure below comes from one whole `signoff run signoff/belcross.toml`, the CI run of
`bash .ci/run` on a clean clone of commit dd1cd1c, over the four locked corners (tt; ss at
1.71 V and -40 C and at 85 C with high-R, high-C passives; ff at 1.89 V and -40 C with
low-R, low-C passives), with five fixed mismatch seeds at each corner for the start-up
rows. Worst is over the corners (and seeds) that the row covers. That run ends in
SIGNOFF PASS for belcross.toml, ring.toml and clock.toml, and in SIGNOFF OPEN for
crossings.toml, whose one open row is below.

The view column says what was simulated. "Extracted ring" means the ring's four drawn
leaves from their layout, extracted with coupling capacitance and merged
(layout/extract.tcl, layout/merge.py), with the rest of the ring on the schematic; the
ring's loads (cml_buffer and cml_divider_first on the pick-up loop) are extracted too.
"Whole macro" means the extracted ring with the whole carrier path extracted and the
detector on its schematic. Phase noise is an estimate from kicked impulse sensitivity and
.noise densities, since ngspice has no periodic noise analysis.

| Row | Limit | Worst | At | View |
|---|---|---|---|---|
| Desired mode established after en, parasitic seed | at most 150 ns | 88 ns | ss_cold | extracted ring |
| The same, mismatch seeds | at most 150 ns | 78 ns | ss_cold, seed 4 | extracted ring |
| Phase between neighbouring slab ends | 170 to 190 deg | 180.06 to 180.08 deg; 179.96 to 180.16 deg over the seeds | ff_cold and tt; ss_cold, seed 1 | extracted ring |
| Mean differential voltage across a core (dc latch) | at most 0.05 V | 0.11 mV; 0.39 mV over the seeds | ff_cold; ss_cold, seed 1 | extracted ring |
| Margin of the best band code over 2.45 to 2.55 GHz | at least 0 MHz | 49.4 MHz | ss_hot | extracted ring |
| Differential swing, every code and Vtune end | at least 1.0 Vpp | 1.83 Vpp | ss_hot | extracted ring |
| Phase noise at 1 MHz | at most -108 dBc/Hz | -116.9 dBc/Hz | ss_cold | extracted ring, estimate |
| Phase noise at 1 MHz at tt (stretch) | at most -116 dBc/Hz | -119.0 dBc/Hz | tt | extracted ring, estimate |
| Detector against its fitted line, 0.6 to 2.0 Vpp | within 10% | 0.95% | ss_hot | schematic detector, driven through the tank's source impedance |
| Carrier at code 01, Vtune 0.9 V | 2450 to 2550 MHz | 2509.4 MHz | tt | whole macro |
| Carrier cycles in every prescaled period | exactly 16 | 16 | every corner | whole macro |
| Prescaled clock high and low levels | above 90%, below 10% of vdd | 99.99%, 0.01% | every corner | whole macro |
| Count less the edges that ngspice records | 0 | 0 | every corner | whole macro, counter in d_cosim |
| Supply current, every block enabled | at most 18 mA | 13.20 mA | tt | whole macro |
| Model against transistors, frequency at 24 check points | within 1% | 0.116% | ss_cold | model against the extracted ring |
| Count on the model, production window | within 1 count | +0.75 counts | tt, code 00 | model, counter RTL in Icarus |
| Controller's bench failures, reset unknowns | 0, 0 | 0, 0 | RTL | Icarus |
| Setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.371 ns setup (slow), 0.109 ns hold (fast) | routed counter | OpenROAD flow, sky130_fd_sc_hd |
| Routing violations | 0 | 0 | routed counter | OpenROAD flow |

The carrier is now read at its converged step (doc/notes/convergence.md), so it reads
11.3 MHz higher than the 2498.1 MHz of the CI run of b08f72f, which read it at 20 ps, and
its margin to the row's 2550 MHz fell from 51.9 to 40.6 MHz. The band-coverage margin did
not move (49.4 MHz at ss_hot in both runs): the tuning bench already read at 5 ps.

Rows of our own, from the plan review:

| Row | Limit | Worst | At | View |
|---|---|---|---|---|
| Carrier 150 ns after en against the settled carrier, code 11, Vtune 0.2 V | at most 0.5% | 0.217% | ss_cold | extracted ring |
| Tuning of every band code over Vtune | at least 11% | 11.54% | ss_cold | extracted ring |
| Parasitic-mode margin against the two-mode rule | at least 0 | 0.275 | ss_hot | extracted ring |
| Desired-mode small-signal gain, lowest | at least 2.5 | 2.681 | ss_hot | extracted ring |
| Tail Vds above Vds,sat | at least 50 mV | 221 mV | ss_hot | extracted ring |
| Desired mode after en low for 20 and 100 ns | at most 150 ns | 64 ns | ss_cold | extracted ring |
| Prescaler sweep 2.0 to 3.0 GHz at 0.3 Vpp loop EMF | 16, above 90%, below 10% | 16, 99.99%, 0.01% | every corner | carrier path extracted |
| clk_p, clk_n swing into 50 fF | at least 0.4 Vpp | 0.675 Vpp | ss_hot, 3.0 GHz | carrier path extracted |
| Counter's count against the div_clk edges between the ref_clk edges of its window | within 1 count | 0 | every corner | whole macro, counter in d_cosim |
| Ring supply current at code 01 | at most 8.8 mA | 8.52 mA | tt | extracted ring |

Five planted faults are caught in the same run. corner_star_left_out (the corner star's
instances removed from ring.sp) fails the mode rule. varactor_well_on_channel (the
varactors' n-well tied to their channel, in the schematic and the layout) fails
model_frequency, since its tuning curve bends back near the top of Vtune where no law of
the varactor's sign follows it (doc/notes/model.md). window_counter_short (the gate one
ref_clk cycle short) fails the controller's bench. core_pair_gate_wire (a cross-coupled
gate wire moved in the layout script) fails LVS in ring.toml. divider_clock_crossed (the
first divider's slave clock trees joined to the opposite clock links in its drawing) fails
the carrier path's row in clock.toml, 5 to 9 carrier cycles a div_clk period instead of
16.

Open rows and unbuilt parts are listed in `signoff/pending`, which CI prints. The plan
review and what covers each of its faults is in `doc/design_review.rst`, the datasheet in
`doc/datasheet.md`, and each design failure we met, with its cause and fix, in `doc/notes/`.

## Model and controller

model/belcross_model.sv is a SystemVerilog real-number model of the macro (carrier against
Vtune and band code, swing, enable-to-lock time, random-walk jitter, div_clk, det_out and
the counter itself), fitted at each corner by the model bench (scripts/model.py) on the
extracted ring, and described in `doc/notes/model.md`. The counter goes through the stock
OpenROAD flow by `flow/run.sh` (ref_clk 50 MHz, div_clk 200 MHz, asynchronous, slow and
fast corners with a 5% derate; `doc/notes/flow.md`): 837 cells, 130.6 um square.

![fcount routed](doc/img/fcount_routed.png)

## Drawn leaves

| Leaf | Size (um) | Area (um2) | Devices as Magic writes them | Devices merged | Wiring (fF) |
|---|---|---|---|---|---|
| core_pair | 64.0 x 58.6 | 3,748 | 446 | 30 | 998 |
| varactor_pair | 123.0 x 104.2 | 12,817 | 308 | 32 | 1,546 |
| band_bank | 50.0 x 99.9 | 4,995 | 111 | 17 | 410 |
| tail_mirror | 130.0 x 138.4 | 17,998 | 45 | 25 | 1,274 |
| cml_buffer | 184.7 x 57.3 | 10,578 | 178 | 13 | 420 |
| cml_divider_first | 197.6 x 60.1 | 11,884 | 200 | 24 | 356 |
| cml_divider_second | 133.1 x 63.6 | 8,472 | 150 | 23 | 281 |
| cml_to_cmos | 44.0 x 13.4 | 590 | 65 | 20 | 98 |
| tspc_divider | 8.0 x 11.2 | 90 | 13 | 13 | 21 |

Areas and wiring capacitance are figures of `signoff run signoff/ring.toml` and
`signoff run signoff/clock.toml` in the CI run named under Results; device counts are those
of the netlists that `make layout` writes (build/layout/LEAF.fingers.spice and LEAF.spice).
The ring holds four of each of the first three leaves and one tail_mirror: 3,505 devices as
Magic writes them, 341 merged. The carrier path holds one of each of its leaves and two
tspc_divider. Floor plans, matching and checks are in `doc/notes/layout.md` and each leaf's
own note.

`signoff/ring.toml` checks the ring's four leaves (DRC in KLayout's deck and Magic's rules,
LVS, extraction), holds one row on the bare ring with the leaves extracted
(ring_alone_swing, 2.28 Vpp at worst, ss_hot) and plants the core_pair_gate_wire fault, which LVS catches.
`signoff/clock.toml` checks the carrier path's five leaves the same way and holds one row on
the extracted path alone: the prescaler bench divides by exactly 16 with div_clk above 90%
and below 10% of vdd over 2.0 to 3.0 GHz at 0.3 Vpp loop EMF, at every corner. It plants the
divider_clock_crossed fault, which joins the first divider's slave clock trees to the
opposite clock links in its drawing, and the row catches it (5 to 9 carrier cycles a div_clk period). The first divider
enters that row from signoff's own extraction, since signoff simulates a merged netlist
only when it matches its schematic.

| core_pair | varactor_pair | band_bank | tail_mirror |
|---|---|---|---|
| ![core_pair](doc/img/layout_core_pair.png) | ![varactor_pair](doc/img/layout_varactor_pair.png) | ![band_bank](doc/img/layout_band_bank.png) | ![tail_mirror](doc/img/layout_tail_mirror.png) |

| cml_buffer | cml_divider_first | cml_divider_second | cml_to_cmos | tspc_divider |
|---|---|---|---|---|
| ![cml_buffer](doc/img/layout_cml_buffer.png) | ![cml_divider_first](doc/img/layout_cml_divider_first.png) | ![cml_divider_second](doc/img/layout_cml_divider_second.png) | ![cml_to_cmos](doc/img/layout_cml_to_cmos.png) | ![tspc_divider](doc/img/layout_tspc_divider.png) |

## Range crossings

Each block's shortest bench was run once, outside CI, at the crossings of the
specification's ranges that the four corners leave out (fast at 85 C and 1.71 V; slow
transistors with low-R, low-C passives, hot and cold; fast ones with high-R, high-C
passives, hot and cold): `make crossings`, with every figure in `doc/notes/crossings.md`.
The survey was run again with the carrier path drawn (commit e0fec5c); only the settling
carrier at ss_cold_lowrc missed. The cases that missed stay in CI as rows of `signoff/crossings.toml` at the crossing where
they were found:

| Row | Limit | Result | At | Status |
|---|---|---|---|---|
| Prescaler ratio, high and low levels | 16, above 90%, below 10% | 16, 99.99%, 0.01% | ss_hot_lowrc | met since the buffer's loads went to 600 ohm |
| Carrier 150 ns after en against the settled carrier | at most 0.5% | 0.202% | ff_hot_lv | met since the channel-line filter went to 100 kohm |
| The same | at most 0.5% | 0.597% | ss_cold_lowrc | missed, in signoff/pending: five recorded attempts reached 0.527%, and the finer carrier step, the 40 ps noise kick and the extracted carrier path moved it with no design change |
| Desired-mode small-signal gain, lowest | at least 2.5 | 2.529 | ff_hot_highrc | met since the band switches were doubled |

(`signoff run signoff/crossings.toml` in the same CI run, with the nine drawn leaves
extracted; SIGNOFF OPEN.)

## Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, Python 3 with
the packages in `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, OpenROAD-flow-scripts
under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, and the `signoff` command, which
judges every figure against the specification and checks the drawn leaves.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the pending list.

On a fresh machine, the whole macro at typical, with its figures printed:

    python3 -m pip install -r requirements.txt && make typical

and the tests with the whole sign-off run, as CI runs them (`.ci/run` installs the same
packages and calls this):

    python3 -m pip install -r requirements.txt && make test

`make test` builds the cosimulation model and the nine layouts, runs the unit tests,
prints `signoff/pending`, runs `signoff run` on `signoff/ring.toml`, `signoff/clock.toml`
and `signoff/crossings.toml` side by side on shares of the machine's cores, and then on
`signoff/belcross.toml` with every core.

## Run times

The whole of `.ci/run` took 53.8 minutes of wall time on eight cores and 271.1
core-minutes of user time (`time bash .ci/run` on a clean clone of commit dd1cd1c, with
nothing else running). The system bench alone at tt, on the same machine with nothing else
running, took 4.1 minutes (`signoff sim signoff/belcross.toml system --corner tt`); inside
CI it took 3.9. The CI run of b08f72f took 40.8 minutes and 225.3 core-minutes, so this
run misses the project's aim of about 30 minutes and 160 core-minutes. The last head took
85 minutes against 41 on a machine of the same kind where eight runs at once each ran 2 to
3 times slower; the same ratio would put this run near 111 minutes there, inside CI's 120
with little to spare.

The time went up with the finer carrier step (the model's 48 ring points and the system
bench, doc/notes/convergence.md) and with the carrier path's configuration, and came down
by count in the start-up bench, whose noise kick now changes every 40 ps (the mismatch
samples took 1.3 to 1.5 minutes instead of 2.2), and in the system bench, which reads
its carrier at 5 ps with a tight Newton tolerance instead of 2.5 ps. The three smaller
configurations run side by side, so their part of the run takes about as long as the
clock configuration alone (4.5 minutes) instead of the sum of the three (about 9). The wall time is now set by the model bench, which runs late in the queue
(18.8 minutes a corner), and by its planted fault, which reruns the model's 48 ring points
at every corner after the specification's rows (15.8 minutes for the faults).

Each bench's time in that run, as the wall time of one run while the other cores ran
other benches (from its run folder):

| Bench | Runs a CI pass | One run at tt | All runs (min) |
|---|---|---|---|
| model | 4 | 18.8 min | 76.6 |
| pnoise | 4 | 13.4 min | 53.8 |
| startup | 4 + 20 mismatch | 2.8 min, a sample 1.3 to 1.5 min | 38.5 |
| system | 4 | 3.9 min | 15.8 |
| tuning | 4 | 3.0 min | 12.1 |
| curves | 1 (its row is at tt) | 5.7 min | 5.7 |
| flow | 1 | 3.2 min | 3.2 |
| prescaler | 4 | 0.7 min | 2.7 |
| modes | 4 | 0.4 min | 2.6 |
| reenable | 2 | 0.8 min | 1.7 |
| detector | 4 | 0.3 min | 1.4 |
| headroom | 4 | 0.1 min | 0.3 |
| logic | 1 | 5 s | 0.1 |
| ring_alone (ring.toml) | 4 | 0.3 min | 2.4 |
| prescaler (clock.toml), first divider from signoff's extraction | 4 | 1.8 min | 7.3 |
| startup, modes, prescaler (crossings.toml) | 3, 1, 1 | | 6.0, 0.4, 0.6 |
| faults (belcross.toml, clock.toml, ring.toml) | 3, 1, 1 | | 15.8, 2.1, 0.2 wall |

Building the nine layouts takes about 25 s, and DRC, LVS and extraction of the nine
leaves about 30 s.

## Files

| Folder | Content |
|---|---|
| `spice/` | one block a file, hand-written subcircuits; `ring.sp` and `belcross.sp` are the levels above |
| `layout/` | one Magic script a drawn leaf, the shared drawing procedures (`leaf.tcl`, and those of the mirrored, CML and CMOS leaves), the extraction script, the finger merge (`merge.py`) and the picture script |
| `benches/` | ngspice decks, one a bench, the loaded-ring and settled-start includes, and `long.toml` for the runs kept out of CI (`make settle-check`, `make crossings`, `make sensitivity`) |
| `scripts/` | measurements (recogniser, phase-noise estimate, model bench, line fit, coverage, prescaler edges, second window count, divider sensitivity, plots) |
| `rtl/` | the counter and its cosimulation wrapper |
| `model/` | the real-number model of the macro and the model bench's Icarus driver |
| `flow/` | the counter's OpenROAD flow script, its configuration and constraints, and the picture script |
| `tests/` | unit tests of the measurements and the merge, the counter's benches, small decks and the planted faults |
| `signoff/` | the locked limits, the four configurations, the shared blocks and crossing corners, and the pending list |
| `doc/` | the datasheet, the plan review table, the design notes and the plots |
