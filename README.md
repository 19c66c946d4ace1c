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
`bash .ci/run` on a clean clone of commit XXCOMMIT, over the four locked corners (tt; ss at
1.71 V and -40 C and at 85 C with high-R, high-C passives; ff at 1.89 V and -40 C with
low-R, low-C passives), with five fixed mismatch seeds at each corner for the start-up
rows. Worst is over the corners (and seeds) that the row covers.

The basis column says what was simulated. "Extracted ring" means the four drawn leaves
from their layout, extracted with coupling capacitance and merged (layout/extract.tcl,
layout/merge.py), with the rest of the ring and its loads on the schematic. Phase noise
is an estimate from kicked impulse sensitivity and .noise densities, since ngspice has no
periodic noise analysis.

XXRESULTS

Rows of our own, from the plan review:

XXOWN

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
XXRINGALONE) and plants the core_pair_gate_wire fault, which LVS catches. Floor plans and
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

XXCROSS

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

XXTIMES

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
