# belcross

belcross is a 2.5 GHz LC VCO hard macro in SKY130 for the quarter-rate clock of a 10 Gb/s
optical-link transceiver. Four complementary cross-coupled cores sit at the corners of a
square of four slab inductors (the circular geometry of Aparicio and Hajimiri), a centre
cross ties the slab mid-points, and dampers at the mid-points and a star at the slab ends
take the loop gain of the parasitic modes away. A pick-up loop inside the square feeds a
CML buffer (clk_p, clk_n) and a divide-by-16 prescaler (div_clk). A peak detector and a
frequency counter form a test mode that a production tester reads through one analog pin
and a few CMOS pins.

Everything here is a first cut, simulated as transistors on the schematic with estimated
wire loads. Nothing is drawn yet, and the tank is a lumped model that is never drawn.

```
 iref  en  vtune  band[1:0]
   |    |    |       |
 ring_bias ---+-------+----------------------------+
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

Every figure below comes from one whole `signoff run signoff/belcross.toml` (the CI run of
`bash .ci/run` on a clean clone of this commit's design) over the four
locked corners (tt; ss at 1.71 V and -40 C and at 85 C; ff at 1.89 V and -40 C), with five
fixed mismatch seeds at each corner for the start-up rows. All are schematic figures, with
estimated wire loads; phase noise is an estimate from kicked impulse sensitivity and
.noise densities, since ngspice has no periodic noise analysis. Worst is over the corners
(and seeds) that the row covers.

| Row | Limit | Worst | At | Basis |
|---|---|---|---|---|
| Desired mode established after en, parasitic seed | at most 150 ns | 75 ns | ss_cold | schematic |
| The same, mismatch seeds | at most 150 ns | 78 ns | ss_cold, seed 5 | schematic |
| Phase between neighbouring slab ends | 170 to 190 deg | 179.88 to 180.21 deg | ss_cold, seed 5 | schematic |
| Mean differential voltage across a core (dc latch) | at most 0.05 V | 0.05 mV | tt, seed 4 | schematic |
| Margin of the best band code over 2.45 to 2.55 GHz | at least 0 MHz | 33.5 MHz | ss_hot | schematic |
| Differential swing, every code and Vtune end | at least 1.0 Vpp | 1.32 Vpp | ss_hot | schematic |
| Phase noise at 1 MHz | at most -108 dBc/Hz | -112.9 dBc/Hz | ff_cold | schematic, estimate |
| Phase noise at 1 MHz at tt (stretch) | at most -116 dBc/Hz | -116.5 dBc/Hz | tt | schematic, estimate |
| Detector against its fitted line, 0.6 to 2.0 Vpp | within 10% | 1.25% | ss_hot | schematic |
| Carrier at code 01, Vtune 0.9 V | 2450 to 2550 MHz | 2498.3 MHz | tt | schematic |
| Carrier cycles in every prescaled period | exactly 16 | 16 | every corner | schematic |
| Prescaled clock high and low levels | above 90%, below 10% of vdd | 100%, 0% | every corner | schematic |
| Count less the edges that ngspice records | 0 | 0 | every corner | schematic, counter in d_cosim |
| Supply current, every block enabled | at most 18 mA | 12.86 mA | tt | schematic |
| Model against transistors, frequency | within 1% | not built | | model |
| Count on the model, production window | within 1 count | not built | | model |
| Controller's bench failures, reset unknowns | 0, 0 | 0, 0 | RTL | Icarus |
| Flow slack and routing | no negative slack, no violation | not run | | flow |

Rows of our own, from the plan review:

| Row | Limit | Worst | At | Basis |
|---|---|---|---|---|
| Carrier 150 ns after en against the settled carrier | at most 0.5% | 0.13% | ff_cold | schematic |
| Tuning of every band code over Vtune | at least 11% | 11.3% | ss_cold | schematic |
| Parasitic-mode margin against the two-mode rule | at least 0 | 0.26 | tt | schematic |
| Desired-mode small-signal gain, lowest | at least 2.5 | 2.59 | tt | schematic |
| Tail Vds above Vds,sat | at least 50 mV | 175 mV | ss_hot | schematic |
| Desired mode after en low for 20 and 100 ns | at most 150 ns | 66 ns | ss_cold | schematic |
| Prescaler sweep 2.0 to 3.0 GHz at 0.3 Vpp loop EMF | 16, above 90%, below 10% | 16, 99.99%, 0% | every corner | schematic |
| clk_p, clk_n swing into 50 fF | at least 0.4 Vpp | 0.68 Vpp | tt, 3.0 GHz | schematic |
| Ring supply current at code 01 | at most 8.8 mA | 8.25 mA | tt | schematic |

Open rows and unbuilt parts are listed in `signoff/pending`, which CI prints. The plan
review and what covers each of its faults is in `doc/design_review.rst`, the datasheet in
`doc/datasheet.md`, and each design failure we met, with its cause and fix, in `doc/notes/`.

## Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with the
packages in `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and the `signoff`
command, which judges every figure against the specification. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending
list.

On a fresh machine, the whole macro at typical, with its figures printed:

    python3 -m pip install -r requirements.txt && make typical

and the tests with the whole sign-off run, as CI runs them (`.ci/run` installs the same
packages and calls this):

    python3 -m pip install -r requirements.txt && make test

`make test` builds the cosimulation model, runs the unit tests, prints `signoff/pending`
and runs `signoff run signoff/belcross.toml` over all four corners, about half an hour on
eight cores.

## Bench run times

Measured at tt in the CI run, wall time of one run on one thread while the other seven
cores ran other benches, against the plan's CPU budget:

| Bench | Runs a CI pass | Measured at tt | Plan, core-minutes a CI pass |
|---|---|---|---|
| startup | 4 + 20 mismatch | 5.3 min | 80 |
| tuning | 4 | 1.1 min | 9 |
| pnoise | 4 | 9.0 min | 40 |
| detector | 4 | 0.3 min | 12 |
| system | 4 | 1.9 min | 52 |
| curves | 1 (its row is at tt) | 3.1 min | |
| prescaler, modes, headroom, reenable | 4 each | 1.3 min together | |
| logic | 1 | under 10 s | 6 |

The whole of `.ci/run` took 26 minutes of wall time on eight cores, 184 core-minutes.

## Files

| Folder | Content |
|---|---|
| `spice/` | one block a file, hand-written subcircuits; `ring.sp` and `belcross.sp` are the levels above |
| `benches/` | ngspice decks, one a bench |
| `scripts/` | measurements (recogniser, phase-noise estimate, line fit, coverage, prescaler edges) |
| `rtl/` | the counter and its cosimulation wrapper |
| `tests/` | unit tests of the measurements, the counter's benches and small decks |
| `signoff/` | the locked limits, our configuration and the pending list |
| `doc/` | the plan review table and the design notes |
