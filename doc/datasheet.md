# belcross datasheet

belcross is a 2.5 GHz LC VCO hard macro in SKY130 for the quarter-rate clock of a 10 Gb/s optical-link transceiver. Four complementary cross-coupled cores sit at the corners of a square of four slab inductors, in the circular geometry of Aparicio and Hajimiri. A centre cross ties the slab mid-points, so the ring has a single dc solution, and mid-point dampers and a corner star take the loop gain of the parasitic modes away. Inversion-mode pfet varactors tune the carrier, and a 2-bit MIM bank selects one of four bands. A pick-up loop feeds a CML buffer (clk_p, clk_n) and a divide-by-16 prescaler (div_clk). A peak detector and a frequency counter form a test mode that a production tester reads without RF probes.

Every figure below comes from ngspice. The active ring's four leaves (core_pair, varactor_pair, band_bank and tail_mirror) are drawn and enter every ring bench as netlists extracted from their layout; ring_bias, the dampers, the corner star, the detector and the clock path are schematics with estimated wire loads, and the tank is a lumped model. Each table names its run and basis. Phase noise is an estimate from kicked impulse sensitivity and .noise densities, because ngspice has no periodic noise analysis.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | one domain |
| iref | input | 200 uA sunk into the mirror diode |
| en | input | CMOS, high enables the ring, the buffer and the prescaler |
| test_en | input | CMOS, high enables the peak detector |
| band[1:0] | input | CMOS, static band code (band1, band0 in the netlist). A set bit adds capacitance and lowers the carrier |
| vtune | input | 0.2 to 1.6 V, varactor gates only. The carrier rises with vtune |
| clk_p, clk_n | output | CML carrier, at least 0.4 Vpp differential into 50 fF each |
| div_clk | output | CMOS, carrier divided by 16 |
| det_out | output | peak-detector voltage into the tester's pin load of 5 pF and 1 Mohm |
| ref_clk | input | tester reference clock, 50 MHz |
| rst_n | input | asynchronous reset of the counter, released through two ref_clk flops |
| start | input | a rising edge starts one measurement |
| window[9:0] | input | counter window in ref_clk cycles |
| limit_low[15:0], limit_high[15:0] | input | count limits, both inclusive |
| count[15:0], done | output | last count, valid while done is high |
| pass, too_low, too_high | output | count against the limits, valid with done |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| iref | 200 uA |
| vtune | 0.2 to 1.6 V |

The benches run at four corners.

| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | nominal |
| ss_cold | ss | 1.71 | -40 | high |
| ss_hot | ss | 1.71 | 85 | high |
| ff_cold | ff | 1.89 | -40 | low |

The other pairings that the ranges allow (fast at 85 C and 1.71 V; slow transistors with low-R, low-C passives; fast ones with high-R, high-C passives) were run once for every block (doc/notes/crossings.md), and the cases that once missed are rows of signoff/crossings.toml in CI.

## Operation

When en rises, ring_bias precharges its bias lines during a pulse and the ring starts in the desired mode, with neighbouring slab ends in antiphase. The nominal setting is band code 01 at vtune 0.9 V. A band code is chosen for each part, and vtune then sets the carrier, where the later PLL will close its loop. The codes that span 2.45 to 2.55 GHz over the whole vtune range are listed below (curves bench, extracted ring; tt from the CI run of commit e599dab, the other corners from one `signoff sim` run each of the same design). A slow part must use code 00.

| Corner | Codes that span 2.45 to 2.55 GHz | Steepest tuning slope (MHz/V) | Ring supply current at code 01, vtune 0.9 V (mA) |
|---|---|---|---|
| tt | 00, 01 | 404 | 8.53 |
| ss_cold | 00 | 361 | 8.49 |
| ss_hot | 00 | 384 | 8.42 |
| ff_cold | 00, 01, 10 | 425 | 8.67 |

The tuning range of each code at tt is given below (curves bench, tt, extracted ring, CI run).

| Band code | Carrier at vtune 0.2 V (MHz) | Carrier at vtune 1.6 V (MHz) |
|---|---|---|
| 00 | 2358 | 2713 |
| 01 | 2274 | 2600 |
| 10 | 2196 | 2497 |
| 11 | 2127 | 2406 |

The curves flatten above about 1.2 V, where the varactors leave inversion. At tt the slope is steepest between 0.4 and 0.6 V.

![Carrier against vtune at each band code](img/tuning.png)

## Figures

Limits are the specification's, except the rows marked as the project's own. Results are the worst over the corners and mismatch seeds that the row covers. Unless the run column says otherwise, a result is from the whole signoff run of belcross made by CI (`bash .ci/run` on a clean clone of commit e599dab), from its spec table. "Extracted ring" means the four drawn leaves extracted from their layout with the rest of the ring on the schematic.

| Figure | Limit | Result | Worst at | Run | Basis |
|---|---|---|---|---|---|
| Start-up after en, parasitic-mode seed | at most 150 ns | 81 ns | ss_cold | startup | extracted ring |
| Start-up after en, mismatch seeds | at most 150 ns | 80 ns | ss_cold, seed 5 | startup | extracted ring |
| Phase between neighbouring slab ends | 170 to 190 deg | 179.94 to 180.14 deg | ss_cold, seed 3 | startup | extracted ring |
| Mean differential voltage across a core (dc latch) | at most 0.05 V | 0.34 mV | ss_cold, seed 5 | startup | extracted ring |
| Margin by which the best code spans 2.45 to 2.55 GHz | at least 0 MHz | 65.8 MHz | ss_hot | tuning | extracted ring |
| Differential swing at every code and vtune end | at least 1.0 Vpp | 1.73 Vpp | ss_hot | tuning | extracted ring |
| Phase noise at 1 MHz | at most -108 dBc/Hz | -116.90 dBc/Hz | ss_cold | pnoise | extracted ring, estimate |
| Phase noise at 1 MHz at tt (stretch) | at most -116 dBc/Hz | -118.47 dBc/Hz | tt | pnoise | extracted ring, estimate |
| Detector against its fitted line, 0.6 to 2.0 Vpp | at most 10% | 0.95% | ss_hot | detector | schematic detector |
| Carrier at code 01 and vtune 0.9 V | 2450 to 2550 MHz at tt | 2504.5 MHz | tt | system | extracted ring in the macro |
| Carrier cycles in every prescaled period | exactly 16 | 16 | every corner | system | extracted ring in the macro |
| div_clk high and low levels, share of vdd | at least 90%, at most 10% | 100%, 0% | every corner | system | extracted ring in the macro |
| Count less the prescaled edges in the window | 0 counts | 0 | every corner | system | extracted ring in the macro |
| Supply current, every block enabled | at most 18 mA at tt | 13.2 mA | tt | system | extracted ring in the macro |
| Figure of merit at 1 MHz | none | 174.9 dB | tt | pnoise and curves | extracted ring, estimate |
| Carrier 150 ns after en against settled (project) | at most 0.5% | 0.19% | ff_cold | startup | extracted ring |
| Tuning of every code over vtune (project) | at least 11% | 11.69% | ss_cold | tuning | extracted ring |
| Desired mode after a re-enable (project) | at most 150 ns | 61 ns | ss_cold | reenable | extracted ring |
| Tail Vds above Vds,sat (project) | at least 50 mV | 221 mV | ss_hot | headroom | extracted ring |
| Prescaler ratio, 2.0 to 3.0 GHz at 0.3 Vpp loop EMF (project) | exactly 16 | 16 | every corner | prescaler | schematic clock path |
| clk_p, clk_n swing into 50 fF, 2.0 to 3.0 GHz (project) | at least 0.4 Vpp | 0.753 Vpp | ss_hot | prescaler | schematic clock path |
| Parasitic-mode margin against the two-mode rule (project) | at least 0 | 0.266 | ss_cold | modes | extracted ring |
| Lowest loop gain of the desired mode (project) | at least 2.5 | 2.538 | ss_hot | modes | extracted ring |

Every row is met at the four corners. The phase-noise row holds by 8.9 dB at ss_cold and the stretch by 2.5 dB at tt. At tt the worst point is vtune 1.6 V (-118.47 dBc/Hz), where the four tail devices' own flicker noise (-121.3) and the tail line (-127.2) lead the slow part and the core nfets lead the fast part (-126.4 in all); at 0.4 V, where the tuning is steepest, the sixteen coupled-node resistors (-124.6) and the varactor channel line (-126.0) lead. At the range crossings two rows of the project's own miss (doc/notes/crossings.md).

## Phase noise and figure of merit

The estimate prints the phase noise at vtune 0.2 and 1.6 V and at the steepest point of the code 01 curve (0.4 V at tt), with the fast part taken at 0.9 V, and reports the worst. The breakdown at tt, at 1.6 V (pnoise bench in the CI run, tt, extracted ring, estimate), is shown below.

![Phase noise at 1 MHz by source at tt](img/pnoise.png)

The figure of merit is

    FoM = -L(df) + 20 log(f0/df) - 10 log(P/1 mW)

with df = 1 MHz and P the ring's dc power. L and f0 are taken at the vtune point that sets the tt estimate, and P from the ring's own supply at the nominal setting. The ring supply excludes the 200 uA reference, the buffer and the detector inputs.

| Quantity | Value | Run |
|---|---|---|
| L(1 MHz) | -118.47 dBc/Hz at vtune 1.6 V | pnoise, tt, extracted ring, estimate |
| f0 | 2594.4 MHz at code 01, vtune 1.6 V | pnoise, tt, extracted ring |
| Ring supply current | 8.53 mA | curves, tt, extracted ring |
| P | 15.35 mW at 1.80 V | curves, tt, extracted ring |
| FoM | 174.9 dB | estimate (scripts/plots.py on the CI run) |

## Test mode

### Peak detector

With test_en high, det_out follows the peak of slab 0's differential swing. Its input network is repeated on the other three slabs by dummies, so the ring stays symmetric. det_out sits near 0.36 V at zero signal (tt, the fitted line's intercept) and rises by about 0.17 V for every volt of differential peak-to-peak swing. The swing is read back from det_out through the fitted line of its corner. With test_en low the detector draws only leakage.

| Corner | Slope (V/Vpp) | det_out at 0.6 Vpp (V) | det_out at 2.0 Vpp (V) | Worst error against the line | Detector current (mA) |
|---|---|---|---|---|---|
| tt | 0.171 | 0.459 | 0.697 | 0.93% | 0.079 |
| ss_cold | 0.175 | 0.452 | 0.696 | 0.82% | 0.077 |
| ss_hot | 0.168 | 0.491 | 0.726 | 0.95% | 0.079 |
| ff_cold | 0.184 | 0.420 | 0.677 | 0.73% | 0.079 |

These come from the detector bench (schematic detector, each corner, CI run of commit e599dab), which drives slab 0 through the tank's source impedance at 2.5 GHz from 0.6 to 2.0 Vpp. The bench reads det_out 200 ns after test_en rises and 80 ns after each later amplitude step, so a tester should allow at least as long.

![Peak detector output at each corner](img/detector.png)

### Frequency counter

The counter counts div_clk rising edges while a gate of window ref_clk cycles is open, and compares the count with limit_low and limit_high. The carrier is

    f = 16 x count / (window x 20 ns)

| Window | Gate | Count at 2.5 GHz | One count |
|---|---|---|---|
| 128 (production) | 2.56 us | 400 | 6.25 MHz |
| 8 (check) | 160 ns | 25 | 100 MHz |

A measurement runs as follows, counting ref_clk edges from S0, the first edge that samples start high.

- At S0 + 2 the start is accepted, the counter is cleared, done and the flags fall and the window is latched.
- The gate is open from S0 + 3 to S0 + 3 + window.
- At S0 + 6 + window the count is loaded, and at S0 + 7 + window done rises with pass, too_low and too_high.

done therefore rises at most window + 8 ref_clk cycles after start, whether or not div_clk runs. A stopped div_clk reads 0 with too_low. A start while a measurement runs is ignored, and window 0 behaves as window 1. With limit_low above limit_high, pass stays low and the flags show which bound failed. The count is exact when div_clk runs faster than 100 MHz, which holds over the whole 2.0 to 3.0 GHz range of the prescaler.

## Not done yet

- Only the active ring's four leaves are drawn. ring_bias, the tank, the dampers, the corner star, the detector, the clock path and the top level are not, and the ring's floor plan is not placed.
- The SystemVerilog real-number model is not built, so its agreement with the transistors and the production-window count on it are not measured.
- The counter has not been through the OpenROAD flow, so setup and hold slack and routing are not measured.
- Two range crossings still miss a row of the project's own: the desired mode's gain at fast, hot transistors with high-R, high-C passives, and the carrier 150 ns after enable at slow, cold transistors with low-R, low-C passives (doc/notes/crossings.md).
- The datasheet's final form comes with the model and the flow.
