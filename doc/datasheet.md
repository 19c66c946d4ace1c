# belcross datasheet

belcross is a 2.5 GHz LC VCO hard macro in SKY130 for the quarter-rate clock of a 10 Gb/s optical-link transceiver. Four complementary cross-coupled cores sit at the corners of a square of four slab inductors, in the circular geometry of Aparicio and Hajimiri. A centre cross ties the slab mid-points, so the ring has a single dc solution, and mid-point dampers and a corner star take the loop gain of the parasitic modes away. Inversion-mode pfet varactors tune the carrier, and a 2-bit MIM bank selects one of four bands. A pick-up loop feeds a CML buffer (clk_p, clk_n) and a divide-by-16 prescaler (div_clk). A peak detector and a frequency counter form a test mode that a production tester reads without RF probes.

Every figure below comes from ngspice, except the model's and the counter's layout figures, which come from Icarus and OpenROAD. The active ring's four leaves (core_pair, varactor_pair, band_bank and tail_mirror) and the carrier path's five (cml_buffer, cml_divider_first, cml_divider_second, cml_to_cmos and tspc_divider) are drawn and enter every bench as netlists extracted from their layout. ring_bias, the dampers, the corner star and the detector are schematics with estimated wire loads, and the tank is a lumped model. Each table names its run and basis. Phase noise is an estimate from kicked impulse sensitivity and .noise densities, because ngspice has no periodic noise analysis.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | one domain |
| iref | input | 200 uA sunk into the mirror diode |
| en | input | CMOS, high enables the ring, the buffer and the prescaler. Must rise after vdd is within 1.71 to 1.89 V |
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

When en rises, ring_bias precharges its bias lines during a pulse and the ring starts in the desired mode, with neighbouring slab ends in antiphase. en must rise after vdd is within 1.71 to 1.89 V. Tied high, or raised with the supply, it leaves the bias lines unprecharged and the carrier off its settled value for microseconds. The nominal setting is band code 01 at vtune 0.9 V. A band code is chosen for each part, and vtune then sets the carrier, where the later PLL will close its loop. The codes that span 2.45 to 2.55 GHz over the whole vtune range are listed below (curves bench, extracted ring; tt from the CI run of commit b08f72f, the other corners from one `signoff sim` run each of the same design). A slow part must use code 00.

| Corner | Codes that span 2.45 to 2.55 GHz | Steepest tuning slope (MHz/V) | Ring supply current at code 01, vtune 0.9 V (mA) |
|---|---|---|---|
| tt | 00, 01 | 400 | 8.52 |
| ss_cold | 00 | 358 | 8.49 |
| ss_hot | 00 | 378 | 8.41 |
| ff_cold | 00, 01, 10 | 419 | 8.67 |

The tuning range of each code at tt is given below (curves bench, tt, extracted ring, CI run).

| Band code | Carrier at vtune 0.2 V (MHz) | Carrier at vtune 1.6 V (MHz) |
|---|---|---|
| 00 | 2346 | 2695 |
| 01 | 2272 | 2595 |
| 10 | 2203 | 2503 |
| 11 | 2142 | 2421 |

The curves flatten above about 1.2 V, where the varactors leave inversion. At tt the slope is steepest between 0.4 and 0.6 V.

![Carrier against vtune at each band code](img/tuning.png)

After en rises the ring is quiet while ring_bias precharges its lines, then grows in the desired mode and settles. At code 11, vtune 0.2 V, the slowest start, the desired mode holds from 44 ns (ff_cold) to 88 ns (ss_cold) after the 50% point of en, and 150 ns after en the carrier is within 0.217% of its settled value at every corner (startup bench, extracted ring, CI run of commit dd1cd1c). At the nominal setting the carrier 150 ns after en is up to 0.62% (ss_cold) above its settled value (model bench's enable run, extracted ring, same CI run), and the model bench's enable runs give the lock times listed under the model below.

![Core 0 port from enable](img/startup.png)

## Figures

Limits are the specification's, except the rows marked as the project's own. Results are the worst over the corners and mismatch seeds that the row covers. Unless the run column says otherwise, a result is from the whole signoff run of belcross made by CI (`bash .ci/run` on a clean clone of commit dd1cd1c), from its spec table. The view column says what was simulated: "extracted" means the ring's four drawn leaves extracted from their layout with the rest of the ring on the schematic and its loads on the pick-up loop extracted, "whole macro" the extracted ring with the whole carrier path extracted, "carrier path extracted" the path alone from an ideal loop EMF, "schematic" a block that is not drawn, and "model" the real-number model.

| Figure | Limit | Result | Worst at | Run | View |
|---|---|---|---|---|---|
| Start-up after en, parasitic-mode seed | at most 150 ns | 88 ns | ss_cold | startup | extracted |
| Start-up after en, mismatch seeds | at most 150 ns | 78 ns | ss_cold, seed 4 | startup | extracted |
| Phase between neighbouring slab ends | 170 to 190 deg | 179.96 to 180.16 deg | ss_cold, seed 1 | startup | extracted |
| Mean differential voltage across a core (dc latch) | at most 0.05 V | 0.39 mV | ss_cold, seed 1 | startup | extracted |
| Margin by which the best code spans 2.45 to 2.55 GHz | at least 0 MHz | 49.4 MHz | ss_hot | tuning | extracted |
| Differential swing at every code and vtune end | at least 1.0 Vpp | 1.83 Vpp | ss_hot | tuning | extracted |
| Phase noise at 1 MHz | at most -108 dBc/Hz | -116.91 dBc/Hz | ss_cold | pnoise | extracted, estimate |
| Phase noise at 1 MHz at tt (stretch) | at most -116 dBc/Hz | -118.99 dBc/Hz | tt | pnoise | extracted, estimate |
| Detector against its fitted line, 0.6 to 2.0 Vpp | at most 10% | 0.95% | ss_hot | detector | schematic detector |
| Carrier at code 01 and vtune 0.9 V | 2450 to 2550 MHz at tt | 2509.4 MHz | tt | system | whole macro |
| Carrier cycles in every prescaled period | exactly 16 | 16 | every corner | system | whole macro |
| div_clk high and low levels, share of vdd | at least 90%, at most 10% | 99.99%, 0.01% | every corner | system | whole macro |
| Count less the prescaled edges in the window | 0 counts | 0 | every corner | system | whole macro, counter in d_cosim |
| Supply current, every block enabled | at most 18 mA at tt | 13.2 mA | tt | system | whole macro |
| Model frequency against the transistors, 24 check points | within 1% | 0.116% | ss_cold | model | model against the extracted ring |
| Count on the model against its frequency, production window | within 1 count | +0.75 counts | tt, code 00 | model | model, counter RTL |
| Failed checks of the controller's testbench | 0 | 0 | RTL | logic | Icarus |
| Outputs unknown after reset | 0 | 0 | RTL | logic | Icarus |
| Setup slack, slow and fast, 5% derate | at least 0 ns | 0.371 ns | slow | flow | routed counter, sky130_fd_sc_hd |
| Hold slack, slow and fast, 5% derate | at least 0 ns | 0.109 ns | fast | flow | routed counter, sky130_fd_sc_hd |
| Routing violations | 0 | 0 | | flow | routed counter |
| Carrier 150 ns after en against settled, code 11, vtune 0.2 V (project) | at most 0.5% | 0.217% | ss_cold | startup | extracted |
| Tuning of every code over vtune (project) | at least 11% | 11.54% | ss_cold | tuning | extracted |
| Desired mode after a re-enable (project) | at most 150 ns | 64 ns | ss_cold | reenable | extracted |
| Tail Vds above Vds,sat (project) | at least 50 mV | 221 mV | ss_hot | headroom | extracted |
| Prescaler ratio, 2.0 to 3.0 GHz at 0.3 Vpp loop EMF (project) | exactly 16 | 16 | every corner | prescaler | carrier path extracted |
| clk_p, clk_n swing into 50 fF, 2.0 to 3.0 GHz (project) | at least 0.4 Vpp | 0.675 Vpp | ss_hot, 3.0 GHz | prescaler | carrier path extracted |
| Count against the div_clk edges between the ref_clk edges of the window (project) | within 1 count | 0 | every corner | system | whole macro, counter in d_cosim |
| Parasitic-mode margin against the two-mode rule (project) | at least 0 | 0.275 | ss_hot | modes | extracted |
| Lowest loop gain of the desired mode (project) | at least 2.5 | 2.681 | ss_hot | modes | extracted |
| Ring supply current at code 01, vtune 0.9 V (project) | at most 8.8 mA at tt | 8.52 mA | tt | curves | extracted |

Every row is met at the four corners. The phase-noise row holds by 8.9 dB at ss_cold and the stretch by 3.0 dB at tt. The carrier row now reads its carrier at a converged step (doc/notes/convergence.md), 11.3 MHz above the 20 ps reading of the CI run of b08f72f, so its margin to 2550 MHz is 40.6 MHz. At the range crossings (signoff/crossings.toml in the same CI run) the desired mode's gain is 2.529 at ff_hot_highrc and the settling carrier 0.202% at the fast, hot crossings, both met, while the settling carrier at ss_cold_lowrc reads 0.597% against the project's 0.5%; five recorded attempts brought it to 0.527%, and the finer carrier step, the coarser start-up noise kick and the extracted carrier path moved it to 0.597% with no design change (doc/notes/crossings.md).

## Phase noise and figure of merit

The estimate prints the phase noise at vtune 0.2 and 1.6 V and at the steepest point of the code 01 curve (0.4 V at tt), with the fast part taken at 0.9 V, and reports the worst. The breakdown at tt, at 1.6 V (pnoise bench in the CI run of b08f72f, tt, extracted ring, estimate), is shown below.

![Phase noise at 1 MHz by source at tt](img/pnoise.png)

The figure of merit is

    FoM = -L(df) + 20 log(f0/df) - 10 log(P/1 mW)

with df = 1 MHz and P the ring's dc power at each corner. L and f0 are taken at the vtune point that sets each corner's estimate (pnoise bench, CI run, extracted ring, estimate), and P from the ring's own supply at code 01, vtune 0.9 V and the corner's vdd (curves bench; tt in the CI run, the other corners in one `signoff sim` run each of the same design). The ring supply excludes the 200 uA reference, the buffer and the detector inputs.

| Corner | L(1 MHz) (dBc/Hz) | At vtune (V) | f0 (MHz) | Ring current (mA) | P (mW) | FoM (dB) |
|---|---|---|---|---|---|---|
| tt | -118.99 | 1.6 | 2588.5 | 8.52 | 15.33 | 175.4 |
| ss_cold | -116.91 | 1.6 | 2508.8 | 8.49 | 14.52 | 173.3 |
| ss_hot | -119.52 | 0.4 | 2260.3 | 8.41 | 14.37 | 175.0 |
| ff_cold | -117.05 | 1.6 | 2689.2 | 8.67 | 16.38 | 173.5 |

(scripts/plots.py on these runs.)

## Carrier path

A pick-up loop inside the square drives cml_buffer, which gives clk_p and clk_n and clocks the first of two CML master-slave dividers. cml_to_cmos takes the second divider's output to CMOS levels, and two TSPC stages finish the divide by 16 to div_clk. Every tail copies the ring's bias unit, so the path stops with en. All five leaves are drawn, and every bench simulates them extracted.

| Block | Tail (mA) | Loads |
|---|---|---|
| cml_buffer | 1.4 | 600 ohm |
| cml_divider_first | 0.75 a latch | 800 ohm |
| cml_divider_second | 0.5 a latch | 1.2 kohm |
| cml_to_cmos | 0.3 | pfet mirrors |
| tspc_divider, two | none | |

The path divides by exactly 16 with div_clk above 99.9% and below 0.1% of vdd from 2.0 to 3.0 GHz of carrier at 0.3 Vpp loop EMF, at every corner, and the buffer's differential swing into 50 fF a pin is then

| Corner | clk_p less clk_n at 2.0 GHz (mVpp) | at 3.0 GHz (mVpp) |
|---|---|---|
| tt | 838 | 688 |
| ss_cold | 966 | 769 |
| ss_hot | 855 | 675 |
| ff_cold | 906 | 773 |

(prescaler bench, `signoff sim signoff/belcross.toml prescaler` at each corner on commit 0444dff, carrier path extracted.)

The first divider's sensitivity curve gives the smallest differential clock that it still divides by two, against frequency, with the second divider as its load. The extracted divider self-oscillates at 2883 MHz (tt) and 2494 MHz (ss_hot) with no input, so its curve has its minimum near 5.8 and 5.0 GHz, above the carrier's reach. Over 2.0 to 3.0 GHz it needs at most 323 mVpp at tt and 333 mVpp at ss_hot (at 2.0 GHz), and the buffer's swing stands 2.57 times (8.2 dB) above the curve at the worst point, ss_hot at 2.0 GHz. The minimum sits about twice the band's frequency above it, so the divider carries more current than the band needs; a first-order scaling puts the current that would still cover 2.0 to 3.0 GHz about a third lower, which we have not tried (doc/notes/sensitivity.md).

![Sensitivity of the first divider](img/sensitivity.png)

(sensitivity bench, tt and ss_hot, extracted and schematic, `make sensitivity` on commit a19ee9c.)

With en high and no carrier on the loop, the dividers run at their own frequency. In one scratch run of the extracted carrier path with no loop signal (made outside the project's benches, deck not kept), div_clk ran at 309 MHz at ss_hot, 358 MHz at tt and 438 MHz at ff_cold. The counter's timing is closed for div_clk at 200 MHz only, and no run of the project has counted a free-running chain, so a ring that never started is not shown to read too_high.

## Test mode

### Peak detector

With test_en high, det_out follows the peak of slab 0's differential swing. Its input network is repeated on the other three slabs by dummies, so the ring stays symmetric. det_out sits near 0.36 V at zero signal (tt, the fitted line's intercept) and rises by about 0.17 V for every volt of differential peak-to-peak swing. The swing is read back from det_out through the fitted line of its corner. With test_en low the detector draws only leakage.

| Corner | Slope (V/Vpp) | det_out at 0.6 Vpp (V) | det_out at 2.0 Vpp (V) | Worst error against the line | Detector current (mA) |
|---|---|---|---|---|---|
| tt | 0.171 | 0.459 | 0.697 | 0.93% | 0.079 |
| ss_cold | 0.175 | 0.452 | 0.696 | 0.82% | 0.077 |
| ss_hot | 0.168 | 0.491 | 0.726 | 0.95% | 0.079 |
| ff_cold | 0.184 | 0.420 | 0.677 | 0.73% | 0.079 |

These come from the detector bench (schematic detector, each corner, CI run of commit b08f72f), which drives slab 0 through the tank's source impedance at 2.5 GHz from 0.6 to 2.0 Vpp. The bench reads det_out 200 ns after test_en rises and 80 ns after each later amplitude step, so a tester should allow at least as long.

![Peak detector output at each corner](img/detector.png)

### Frequency counter

The counter counts div_clk rising edges while a gate of window ref_clk cycles is open, and compares the count with limit_low and limit_high. The carrier is

    f = 16 x count / (window x 20 ns)

| Window | Gate | Count at 2.5 GHz | One count |
|---|---|---|---|
| 128 (production) | 2.56 us | 400 | 6.25 MHz |
| 8 (check) | 160 ns | 25 | 100 MHz |

A measurement runs as follows, counting ref_clk edges from S0, the first edge that samples start high.

| Edge | Action |
|---|---|
| S0 + 2 | start accepted, counter cleared, done and flags low, window latched |
| S0 + 3 | gate open |
| S0 + 3 + window | gate closed (window 0 behaves as 1) |
| S0 + 7 + window | count loaded, with pass, too_low and too_high from the same value, and done high |

done therefore rises at most window + 8 ref_clk cycles after start, whether or not div_clk runs. A stopped div_clk reads 0 with too_low. A start while a measurement runs is ignored. With limit_low above limit_high, pass stays low and the flags show which bound failed. The count is sampled two ref_clk cycles after the gate closes, so it is exact for any div_clk above 50 MHz, 2.5 times below the slowest prescaled carrier (logic bench, with cases from 52 to 80 MHz).

The counter is placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (flow/run.sh, `doc/notes/flow.md`), with ref_clk at 50 MHz, div_clk at 200 MHz, the two asynchronous, and a 5% derate.

| Figure | Slow (ss, 100 C, 1.60 V, max RC) | Fast (ff, -40 C, 1.95 V, min RC) |
|---|---|---|
| Setup slack | 0.371 ns | 3.491 ns |
| Hold slack | 0.309 ns | 0.109 ns |

It routes with no violation in 837 cells (216 of them taps) and 7,029 um2 of cells on a 130.6 um square (flow bench, CI run of b08f72f).

![Routed counter](img/fcount_routed.png)

## Real-number model

model/belcross_model.sv models the macro for PLL and test-program simulation in SystemVerilog. Its carrier is f = 1 / (2 pi sqrt(L C)) with L = 1.92 nH and, for each band code, C = c_min + c_span / (1 + exp((vtune - v_mid) / v_width)). The swing is a line in vtune for each code. div_clk starts start_ns after en, the carrier's error decays from start_error to 0.5% at lock_ns, and each carrier period adds a Gaussian timing step of variance jitter_c / f, with jitter_c = L(df) df^2 / f0^2 from the phase-noise estimate. det_out follows the detector's fitted line, and count comes from fcount itself on the model's div_clk. The parameters are read from `+model_params=FILE`.

The model bench fits the law at every corner on the extracted ring at six vtune points a code and checks it in Icarus at six more between them, each point read at a 5 ps step. It agrees within 0.116% at every check point and corner, and the production-window count on it is within 0.75 of the model's frequency (model bench, CI run of dd1cd1c).

| Corner | Code | c_min (pF) | c_span (pF) | v_mid (V) | v_width (V) |
|---|---|---|---|---|---|
| tt | 00 / 01 / 10 / 11 | 1.798 / 1.942 / 2.089 / 2.235 | 0.965 / 0.961 / 0.955 / 0.955 | 0.368 / 0.386 / 0.404 / 0.414 | 0.316 / 0.306 / 0.296 / 0.288 |
| ss_cold | 00 / 01 / 10 / 11 | 1.910 / 2.076 / 2.246 / 2.414 | 0.901 / 0.894 / 0.882 / 0.878 | 0.325 / 0.329 / 0.330 / 0.323 | 0.295 / 0.281 / 0.265 / 0.251 |
| ss_hot | 00 / 01 / 10 / 11 | 1.924 / 2.090 / 2.259 / 2.427 | 0.973 / 0.960 / 0.954 / 0.947 | 0.378 / 0.401 / 0.416 / 0.428 | 0.313 / 0.301 / 0.291 / 0.281 |
| ff_cold | 00 / 01 / 10 / 11 | 1.673 / 1.797 / 1.924 / 2.049 | 0.965 / 0.964 / 0.960 / 0.964 | 0.332 / 0.348 / 0.366 / 0.376 | 0.323 / 0.314 / 0.305 / 0.298 |

| Corner | start_ns | lock_ns | start_error | jitter_c (s) | det_out at zero swing (V) | det_slope (V/Vpp) |
|---|---|---|---|---|---|---|
| tt | 44.2 | 99.2 | +3.71% | 2.35e-19 | 0.352 | 0.171 |
| ss_cold | 58.2 | 111.7 | +2.03% | 3.30e-19 | 0.344 | 0.175 |
| ss_hot | 53.2 | 132.1 | +3.16% | 1.97e-19 | 0.386 | 0.168 |
| ff_cold | 35.5 | 72.3 | +3.56% | 3.05e-19 | 0.306 | 0.184 |

The lock times come from an enable run at code 01, vtune 0.9 V, and are counted against that run's own last carrier. That carrier sits above the settled start's by the offset given under Operation, because the varactor channels still carry the tank's common-mode step for microseconds. A PLL should expect a residual drift of that size after lock. jitter_c comes from an estimate at 8 kick phases, within 1 dB of the pnoise bench's 16.

![Model against the ring](img/model.png)

## Layout

Nine leaves are drawn with the kit's device generators in Magic, pass DRC (KLayout's deck and Magic's full rules) and LVS, and enter the benches as C-only extractions with parallel fingers merged. The tank, ring_bias, the dampers, the corner star, the detector and the top level are not drawn yet.

| Leaf | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|
| core_pair | 64.0 x 58.6 | 3,748 | 998 |
| varactor_pair | 123.0 x 104.2 | 12,817 | 1,546 |
| band_bank | 50.0 x 99.9 | 4,995 | 410 |
| tail_mirror | 130.0 x 138.4 | 17,998 | 1,274 |
| cml_buffer | 184.7 x 57.3 | 10,578 | 420 |
| cml_divider_first | 197.6 x 60.1 | 11,884 | 356 |
| cml_divider_second | 133.1 x 63.6 | 8,472 | 281 |
| cml_to_cmos | 44.0 x 13.4 | 590 | 98 |
| tspc_divider | 8.0 x 11.2 | 90 | 21 |

(signoff/ring.toml and signoff/clock.toml, CI run.)

| core_pair | varactor_pair | band_bank | tail_mirror |
|---|---|---|---|
| ![core_pair](img/layout_core_pair.png) | ![varactor_pair](img/layout_varactor_pair.png) | ![band_bank](img/layout_band_bank.png) | ![tail_mirror](img/layout_tail_mirror.png) |

| cml_buffer | cml_divider_first | cml_divider_second | cml_to_cmos | tspc_divider |
|---|---|---|---|---|
| ![cml_buffer](img/layout_cml_buffer.png) | ![cml_divider_first](img/layout_cml_divider_first.png) | ![cml_divider_second](img/layout_cml_divider_second.png) | ![cml_to_cmos](img/layout_cml_to_cmos.png) | ![tspc_divider](img/layout_tspc_divider.png) |

## Not done yet

- The active ring's four leaves and the carrier path are drawn. ring_bias, the tank, the dampers, the corner star, the detector and the top level are not, and the macro's floor plan is not placed.
- The carrier 150 ns after enable misses the project's 0.5% at slow, cold transistors with low-R, low-C passives (0.597%), where the RC pulse timer is shortest (doc/notes/crossings.md).
- At the nominal setting (code 01, vtune 0.9 V) the carrier 150 ns after en misses the project's 0.5% at ss_cold (0.62%, model bench, extracted ring, CI run of dd1cd1c). settle_error is judged at code 11, vtune 0.2 V only, so no row holds the nominal setting.
