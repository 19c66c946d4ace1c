# belcross datasheet

belcross is a 2.5 GHz LC VCO hard macro in SKY130 for the quarter-rate clock of a 10 Gb/s optical-link transceiver. Four complementary cross-coupled cores sit at the corners of a square of four slab inductors, in the circular geometry of Aparicio and Hajimiri. A centre cross ties the slab mid-points, so the ring has a single dc solution, and mid-point dampers and a corner star take the loop gain of the parasitic modes away. Inversion-mode pfet varactors tune the carrier, and a 2-bit MIM bank selects one of four bands. A pick-up loop feeds a CML buffer (clk_p, clk_n) and a divide-by-16 prescaler (div_clk). A peak detector and a frequency counter form a test mode that a production tester reads without RF probes.

Every figure below comes from ngspice on the schematic with estimated wire loads. Phase noise is an estimate from kicked impulse sensitivity and .noise densities, because ngspice has no periodic noise analysis. Nothing is drawn yet.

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

## Operation

When en rises, ring_bias precharges its bias lines during a pulse and the ring starts in the desired mode, with neighbouring slab ends in antiphase. The nominal setting is band code 01 at vtune 0.9 V. A band code is chosen for each part, and vtune then sets the carrier, where the later PLL will close its loop. The codes that span 2.45 to 2.55 GHz over the whole vtune range are listed below (curves bench, each corner, schematic). A slow part must use code 00.

| Corner | Codes that span 2.45 to 2.55 GHz | Steepest tuning slope (MHz/V) | Ring supply current at code 01, vtune 0.9 V (mA) |
|---|---|---|---|
| tt | 00, 01 | 467 | 8.25 |
| ss_cold | 00 | 437 | 8.14 |
| ss_hot | 00 | 421 | 8.19 |
| ff_cold | 00, 01, 10 | 514 | 8.29 |

The tuning range of each code at tt is given below (curves bench, tt, schematic).

| Band code | Carrier at vtune 0.2 V (MHz) | Carrier at vtune 1.6 V (MHz) |
|---|---|---|
| 00 | 2321 | 2698 |
| 01 | 2239 | 2583 |
| 10 | 2165 | 2478 |
| 11 | 2098 | 2384 |

The curves flatten above about 1.2 V, where the varactors leave inversion. At tt the slope is steepest between 0.4 and 0.6 V.

![Carrier against vtune at each band code](img/tuning.png)

## Figures

Limits are the specification's, except the rows marked as the project's own. Results are the worst over the corners and mismatch seeds that the row covers. Unless the run column says otherwise, a result is from the whole signoff run of belcross made by CI (`bash .ci/run` on a clean clone), from its spec table. The curves at corners other than tt come from single runs of the curves bench on the same design, since its one row is at tt.

| Figure | Limit | Result | Worst at | Run | Basis |
|---|---|---|---|---|---|
| Start-up after en, parasitic-mode seed | at most 150 ns | 75 ns | ss_cold | startup | schematic |
| Start-up after en, mismatch seeds | at most 150 ns | 78 ns | ss_cold, seed 5 | startup | schematic |
| Phase between neighbouring slab ends | 170 to 190 deg | 179.88 to 180.21 deg | ss_cold, seed 5 | startup | schematic |
| Mean differential voltage across a core (dc latch) | at most 0.05 V | 0.05 mV | tt, seed 4 | startup | schematic |
| Margin by which the best code spans 2.45 to 2.55 GHz | at least 0 MHz | 33.5 MHz | ss_hot | tuning | schematic |
| Differential swing at every code and vtune end | at least 1.0 Vpp | 1.32 Vpp | ss_hot | tuning | schematic |
| Phase noise at 1 MHz | at most -108 dBc/Hz | -112.85 dBc/Hz | ff_cold | pnoise | schematic, estimate |
| Phase noise at 1 MHz at tt (stretch) | at most -116 dBc/Hz | -116.49 dBc/Hz | tt | pnoise | schematic, estimate |
| Detector against its fitted line, 0.6 to 2.0 Vpp | at most 10% | 1.25% | ss_hot | detector | schematic |
| Carrier at code 01 and vtune 0.9 V | 2450 to 2550 MHz at tt | 2498.3 MHz | tt | system | schematic |
| Carrier cycles in every prescaled period | exactly 16 | 16 | every corner | system | schematic |
| div_clk high and low levels, share of vdd | at least 90%, at most 10% | 100%, 0% | every corner | system | schematic |
| Count less the prescaled edges in the window | 0 counts | 0 | every corner | system | schematic |
| Supply current, every block enabled | at most 18 mA at tt | 12.9 mA | tt | system | schematic |
| Figure of merit at 1 MHz | none | 173.0 dB | tt | pnoise and curves | schematic, estimate |
| Carrier 150 ns after en against settled (project) | at most 0.5% | 0.13% | ff_cold | startup | schematic |
| Tuning of every code over vtune (project) | at least 11% | 11.30% | ss_cold | tuning | schematic |
| Desired mode after a re-enable (project) | at most 150 ns | 66 ns | ss_cold | reenable | schematic |
| Tail Vds above Vds,sat (project) | at least 50 mV | 175 mV | ss_hot | headroom | schematic |
| Prescaler ratio, 2.0 to 3.0 GHz at 0.3 Vpp loop EMF (project) | exactly 16 | 16 | every corner | prescaler | schematic |
| clk_p, clk_n swing into 50 fF, 2.0 to 3.0 GHz (project) | at least 0.4 Vpp | 0.677 Vpp | tt | prescaler | schematic |
| Parasitic-mode margin against the two-mode rule (project) | at least 0 | 0.26 | tt only | modes | schematic |
| Lowest loop gain of the desired mode (project) | at least 2.5 | 2.59 | tt only | modes | schematic |

The ring rows are met on the schematic. The specification judges them on the extracted ring, which does not exist yet. The phase-noise row holds by 4.9 dB at ff_cold. At tt the worst points are vtune 1.6 V and 0.4 V, both at -116.5 dBc/Hz. At 1.6 V the four tail devices' own flicker noise (-119.1) and the core nfets' flicker in the fast part (-122.3 in all) set it; at 0.4 V, where the tuning is steepest, the varactor channel line (-122.7) and the sixteen coupled-node resistors (-121.6) take the tail devices' place.

## Phase noise and figure of merit

The estimate prints the phase noise at vtune 0.2 and 1.6 V and at the steepest point of the code 01 curve (0.4 V at tt), with the fast part taken at 0.9 V, and reports the worst. The breakdown at tt, at 1.6 V (pnoise bench in the CI run, tt, schematic, estimate), is shown below.

![Phase noise at 1 MHz by source at tt](img/pnoise.png)

The figure of merit is

    FoM = -L(df) + 20 log(f0/df) - 10 log(P/1 mW)

with df = 1 MHz and P the ring's dc power. We take L and f0 at the vtune point that sets the tt estimate, and P from the ring's own supply at the nominal setting. The ring supply excludes the 200 uA reference, the buffer and the detector inputs.

| Quantity | Value | Run |
|---|---|---|
| L(1 MHz) | -116.49 dBc/Hz at vtune 1.6 V | pnoise, tt, schematic, estimate |
| f0 | 2577.7 MHz at code 01, vtune 1.6 V | pnoise, tt, schematic |
| Ring supply current | 8.25 mA | curves, tt, schematic |
| P | 14.84 mW at 1.80 V | curves, tt, schematic |
| FoM | 173.0 dB | estimate |

## Test mode

### Peak detector

With test_en high, det_out follows the peak of slab 0's differential swing. Its input network is repeated on the other three slabs by dummies, so the ring stays symmetric. det_out sits near 0.3 V at zero signal and rises by about 0.17 V for every volt of differential peak-to-peak swing. The swing is read back from det_out through the fitted line of its corner. With test_en low the detector draws only leakage.

| Corner | Slope (V/Vpp) | det_out at 0.6 Vpp (V) | det_out at 2.0 Vpp (V) | Worst error against the line | Detector current (mA) |
|---|---|---|---|---|---|
| tt | 0.172 | 0.377 | 0.617 | 1.09% | 0.060 |
| ss_cold | 0.176 | 0.329 | 0.574 | 1.09% | 0.049 |
| ss_hot | 0.169 | 0.381 | 0.617 | 1.25% | 0.056 |
| ff_cold | 0.185 | 0.362 | 0.620 | 0.84% | 0.064 |

These come from the detector bench (schematic, each corner), which drives slab 0 through the tank's source impedance at 2.5 GHz from 0.6 to 2.0 Vpp. The bench reads det_out 200 ns after test_en rises and 80 ns after each later amplitude step, so a tester should allow at least as long.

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

- Nothing is drawn. The core_pair, varactor_pair, band_bank and ring_bias layouts, their DRC and LVS, and the extracted ring on which the specification judges the ring rows are still to come.
- The SystemVerilog real-number model is not built, so its agreement with the transistors and the production-window count on it are not measured.
- The counter has not been through the OpenROAD flow, so setup and hold slack and routing are not measured.
- The mode table runs at tt only. The range crossings and the planted faults are not run yet.
