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

RESULTS_TABLE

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

BENCH_TIMES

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
