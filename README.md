# belcross

belcross is a 2.5 GHz LC VCO hard macro in SKY130 for the quarter-rate clock of a 10 Gb/s
optical-link transceiver. Four complementary cross-coupled cores sit at the corners of a
square of four slab inductors (the circular geometry of Aparicio and Hajimiri), a centre
cross ties the slab mid-points, and dampers at the mid-points and a star at the slab ends
take the loop gain of the parasitic modes away. A pick-up loop inside the square feeds a
CML buffer (clk_p, clk_n) and a divide-by-16 prescaler (div_clk). A peak detector and a
frequency counter form a test mode that a production tester reads through one analog pin
and a few CMOS pins.

The active ring is drawn: four leaves (core_pair, varactor_pair, band_bank and
tail_mirror) are Magic scripts under `layout/`, pass DRC and LVS, and enter every bench
as netlists extracted from their layout. ring_bias, the dampers, the corner star, the
detector and the clock path are transistor schematics with estimated wire loads, and the
tank is a lumped model that is never drawn. The counter is synthesisable SystemVerilog,
simulated in ngspice through d_cosim.

```
 iref  en  vtune  band[1:0]
   |    |    |       |
 ring_bias + tail_mirror ---+-------+----------------------------+
   |          |       |                             |
 4 x [core_pair + varactor_pair + band_bank] <--> tank: 4 slabs, cross, star lines, pick-up loop
   |                                               + 4 x mode_damper + 8 x corner_star
   |                                                  |
 peak_detector (slab 0) + 3 x detector_dummy      cml_buffer --> clk_p, clk_n
   |                                                  |
 det_out           cml_divider x2 --> cml_to_cmos --> tspc_divider x2 --> div_clk
                                                                            |
     ref_clk, rst_n, start, window, limit_low, limit_high --> fcount --> count, done, pass, too_low, too_high
```

## Results

Every figure below comes from one whole `signoff run signoff/belcross.toml`, the CI run of
`bash .ci/run` on a clean clone of commit e599dab, over the four locked corners (tt; ss at
1.71 V and -40 C and at 85 C with high-R, high-C passives; ff at 1.89 V and -40 C with
low-R, low-C passives), with five fixed mismatch seeds at each corner for the start-up
rows. Worst is over the corners (and seeds) that the row covers.

The basis column says what was simulated. "Extracted ring" means the four drawn leaves
from their layout, extracted with coupling capacitance and merged (layout/extract.tcl,
layout/merge.py), with the rest of the ring and its loads on the schematic. Phase noise
is an estimate from kicked impulse sensitivity and .noise densities, since ngspice has no
periodic noise analysis.

| Row | Limit | Worst | At | Basis |
|---|---|---|---|---|
| Desired mode established after en, parasitic seed | at most 150 ns | 81 ns | ss_cold | extracted ring |
| The same, mismatch seeds | at most 150 ns | 80 ns | ss_cold, seed 5 | extracted ring |
| Phase between neighbouring slab ends | 170 to 190 deg | 180.07 to 180.09 deg; 179.94 to 180.14 deg over the seeds | ss_hot; ss_cold, seed 3 | extracted ring |
| Mean differential voltage across a core (dc latch) | at most 0.05 V | 0.02 mV; 0.34 mV over the seeds | ss_hot; ss_cold, seed 5 | extracted ring |
| Margin of the best band code over 2.45 to 2.55 GHz | at least 0 MHz | 65.8 MHz | ss_hot | extracted ring |
| Differential swing, every code and Vtune end | at least 1.0 Vpp | 1.73 Vpp | ss_hot | extracted ring |
| Phase noise at 1 MHz | at most -108 dBc/Hz | -116.9 dBc/Hz | ss_cold | extracted ring, estimate |
| Phase noise at 1 MHz at tt (stretch) | at most -116 dBc/Hz | -118.5 dBc/Hz | tt | extracted ring, estimate |
| Detector against its fitted line, 0.6 to 2.0 Vpp | within 10% | 0.95% | ss_hot | schematic detector, driven through the tank's source impedance |
| Carrier at code 01, Vtune 0.9 V | 2450 to 2550 MHz | 2504.5 MHz | tt | extracted ring in the whole macro |
| Carrier cycles in every prescaled period | exactly 16 | 16 | every corner | extracted ring in the whole macro |
| Prescaled clock high and low levels | above 90%, below 10% of vdd | 100%, 0% | every corner | extracted ring in the whole macro |
| Count less the edges that ngspice records | 0 | 0 | every corner | extracted ring in the whole macro, counter in d_cosim |
| Supply current, every block enabled | at most 18 mA | 13.20 mA | tt | extracted ring in the whole macro |
| Model against transistors, frequency | within 1% | not built | | model |
| Count on the model, production window | within 1 count | not built | | model |
| Controller's bench failures, reset unknowns | 0, 0 | 0, 0 | RTL | Icarus |
| Flow slack and routing | no negative slack, no violation | not run | | flow |

Rows of our own, from the plan review:

| Row | Limit | Worst | At | Basis |
|---|---|---|---|---|
| Carrier 150 ns after en against the settled carrier | at most 0.5% | 0.19% | ff_cold | extracted ring |
| Tuning of every band code over Vtune | at least 11% | 11.69% | ss_cold | extracted ring |
| Parasitic-mode margin against the two-mode rule | at least 0 | 0.266 | ss_cold | extracted ring |
| Desired-mode small-signal gain, lowest | at least 2.5 | 2.538 | ss_hot | extracted ring |
| Tail Vds above Vds,sat | at least 50 mV | 221 mV | ss_hot | extracted ring |
| Desired mode after en low for 20 and 100 ns | at most 150 ns | 61 ns | ss_cold | extracted ring |
| Prescaler sweep 2.0 to 3.0 GHz at 0.3 Vpp loop EMF | 16, above 90%, below 10% | 16, 99.99%, 0% | every corner | schematic clock path |
| clk_p, clk_n swing into 50 fF | at least 0.4 Vpp | 0.753 Vpp | ss_hot, 3.0 GHz | schematic clock path |
| Ring supply current at code 01 | at most 8.8 mA | 8.53 mA | tt | extracted ring |

The planted fault corner_star_left_out (the corner star's instances removed from ring.sp)
is caught by the mode rule: mode_margin reads -1.29 at ff_cold.

Open rows and unbuilt parts are listed in `signoff/pending`, which CI prints. The plan
review and what covers each of its faults is in `doc/design_review.rst`, the datasheet in
`doc/datasheet.md`, and each design failure we met, with its cause and fix, in `doc/notes/`.

## Drawn ring

| Leaf | Size (um) | Area (um2) | Devices as Magic writes them | Devices merged | Wiring (fF) |
|---|---|---|---|---|---|
| core_pair | 64.0 x 58.6 | 3,748 | 446 | 30 | 997 |
| varactor_pair | 123.0 x 104.2 | 12,817 | 308 | 32 | 1,546 |
| band_bank | 50.0 x 98.4 | 4,920 | 63 | 17 | 348 |
| tail_mirror | 130.0 x 138.4 | 17,998 | 45 | 25 | 1,274 |

Areas and wiring capacitance are figures of `signoff run signoff/ring.toml` in the same CI
run; device counts are those of the netlists that `make layout` writes
(build/layout/LEAF.fingers.spice and LEAF.spice). The ring holds four of each of the first
three leaves and one tail_mirror: 3,313 devices as Magic writes them, 341 merged.
`signoff/ring.toml` checks the four leaves (DRC in KLayout's deck and Magic's rules, LVS,
extraction), holds one row on the bare ring with the leaves extracted (ring_alone_swing,
2.25 Vpp at worst, ss_hot) and plants the core_pair_gate_wire fault, which LVS catches. Floor plans and
checks are in `doc/notes/layout.md`.

| core_pair | varactor_pair | band_bank | tail_mirror |
|---|---|---|---|
| ![core_pair](doc/img/layout_core_pair.png) | ![varactor_pair](doc/img/layout_varactor_pair.png) | ![band_bank](doc/img/layout_band_bank.png) | ![tail_mirror](doc/img/layout_tail_mirror.png) |

## Range crossings

Each block's shortest bench was run once, outside CI, at the crossings of the
specification's ranges that the four corners leave out (fast at 85 C and 1.71 V; slow
transistors with low-R, low-C passives, hot and cold; fast ones with high-R, high-C
passives, hot and cold): `make crossings`, with every figure in `doc/notes/crossings.md`.
The cases that missed stay in CI as rows of `signoff/crossings.toml` at the crossing where
they were found:

| Row | Limit | Result | At | Status |
|---|---|---|---|---|
| Prescaler ratio, high and low levels | 16, above 90%, below 10% | 16, 99.99%, 0% | ss_hot_lowrc | met since the buffer's loads went to 600 ohm |
| Carrier 150 ns after en against the settled carrier | at most 0.5% | 0.249% | ff_hot_lv, ff_hot_highrc | met since the channel-line filter went to 100 kohm |
| The same | at most 0.5% | 0.736% | ss_cold_lowrc | missed, in signoff/pending |
| Desired-mode small-signal gain, lowest | at least 2.5 | 2.40 | ff_hot_highrc | missed, in signoff/pending |

(`signoff run signoff/crossings.toml` in the same CI run, with the drawn leaves extracted;
SIGNOFF OPEN.)

## Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, Python 3 with
the packages in `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and the `signoff`
command, which judges every figure against the specification and checks the drawn leaves.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the pending list.

On a fresh machine, the whole macro at typical, with its figures printed:

    python3 -m pip install -r requirements.txt && make typical

and the tests with the whole sign-off run, as CI runs them (`.ci/run` installs the same
packages and calls this):

    python3 -m pip install -r requirements.txt && make test

`make test` builds the cosimulation model and the four layouts, runs the unit tests,
prints `signoff/pending` and runs `signoff run` on `signoff/ring.toml`,
`signoff/crossings.toml` and `signoff/belcross.toml`.

## Run times

The whole of `.ci/run` took 35.6 minutes of wall time on eight cores and 216.9 core-minutes
of user time (`time bash .ci/run` on a clean clone of commit e599dab), above the project's
aim of about 200; on two cores that is near 110 minutes. The start-up runs were shortened
by count for it (doc/notes/startup.md); the run before, with longer seeded runs, took 42.2
minutes and 270.7 core-minutes.

Each bench's time on the extracted ring in that run, as the wall time of one run while
the other cores ran other benches (from its run folder), against the plan's CPU budget:

| Bench | Runs a CI pass | One run at tt | All runs (min) | Plan, core-minutes a CI pass |
|---|---|---|---|---|
| startup | 4 + 20 mismatch | 6.6 min, a sample 4.6 min | 114.9 | 80 |
| pnoise | 4 | 12.7 min | 52.1 | 40 |
| tuning | 4 | 3.9 min | 15.5 | 9 |
| system | 4 | 2.2 min | 8.6 | 52 |
| curves | 1 (its row is at tt) | 5.1 min | 5.1 | |
| modes | 4 | 0.35 min | 2.3 | |
| prescaler | 4 | 0.44 min | 1.7 | |
| reenable | 2 | 0.76 min | 1.5 | |
| detector | 4 | 0.30 min | 1.2 | 12 |
| headroom | 4 | 0.07 min | 0.3 | |
| logic | 1 | under 10 s | 0.0 | 6 |
| ring_alone (ring.toml) | 4 | 0.30 min | 1.3 | |
| startup, modes, prescaler (crossings.toml) | 3, 1, 1 | | 9.0, 0.4, 0.5 | |

Building the four layouts takes about 10 s, and DRC, LVS and extraction of the four
leaves about 30 s.

## Files

| Folder | Content |
|---|---|
| `spice/` | one block a file, hand-written subcircuits; `ring.sp` and `belcross.sp` are the levels above |
| `layout/` | one Magic script a drawn leaf, the shared drawing procedures of the mirrored leaves, the extraction script, the finger merge (`merge.py`) and the picture script |
| `benches/` | ngspice decks, one a bench, the loaded-ring and settled-start includes, and `long.toml` for the runs kept out of CI |
| `scripts/` | measurements (recogniser, phase-noise estimate, line fit, coverage, prescaler edges, plots) |
| `rtl/` | the counter and its cosimulation wrapper |
| `tests/` | unit tests of the measurements and the merge, the counter's benches, small decks and the planted faults |
| `signoff/` | the locked limits, the three configurations, the shared blocks and crossing corners, and the pending list |
| `doc/` | the datasheet, the plan review table, the design notes and the plots |
