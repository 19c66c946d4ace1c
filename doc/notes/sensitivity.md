# First divider sensitivity

cml_divider_first is a master-slave CML latch pair with 75 tail units (0.75 mA) a latch and 800 ohm loads. In the macro it takes the carrier from cml_buffer (600 ohm loads, 1.4 mA tail) through clk_p and clk_n, each with 50 fF of pin load, and drives cml_divider_second. Its sensitivity curve is the smallest differential input that it still divides by two, against input frequency. Without input the latch pair runs as a two-stage ring, and the curve has its minimum where the input is close to twice that self-oscillation frequency. It rises on both sides.

![Sensitivity of the first divider](../img/sensitivity.png)

The plot comes from the four runs listed under Results, extracted (dashed) and schematic (solid) at tt and ss_hot.

## Bench

benches/sensitivity.sp holds the first divider with the second divider on its outputs, as in the macro. The second divider draws from its own supply, so div_ma is the first divider's current alone, and each output carries 10 fF of wire between the two leaves. vbn comes from a 200 uA reference into 20 copies of the w=2 l=1 diode unit, as in the prescaler bench, and every run starts with 20 fC into xdiv1.mp to move the divider off its balanced state.

The clock level is read from a cml_buffer whose inputs sit on its own centre tap, in an operating point at the start of the run (1.398 V at tt, 1.251 V at ss_hot). clk_p and clk_n are ideal antiphase sines around that level, and the buffer drives nothing. In the default view the buffer and both dividers are their merged extracted netlists. With `--schematic` they are the schematics, which carry no wiring.

Input amplitudes are given in mV peak-to-peak differential, the unit of the prescaler bench's clk_vpp. Each side swings a quarter of that value around the clock level.

- The self-oscillation (self_osc_mhz) is read with no input over 40 output cycles after the first 10 ns of a 30 ns run. The first divider's supply current over the same window is printed as div_ma.
- The sensitivity is found at 38 frequencies from 1.0 to 14 GHz, in 250 MHz steps over 1.0 to 3.0 GHz and 8.0 to 12 GHz and in 500 MHz to 1 GHz steps elsewhere. At each frequency 1600 mV is tried first, and the amplitude is then bisected on a log scale between 1 and 1600 mV in nine steps, which brackets the threshold to 1.5%.
- Each run settles for 60 input cycles, which are not judged, and the next 44 cycles are judged.
- Each frequency prints a line `point: mhz F pass_mv P fail_mv Q divides D`, where P is the smallest amplitude that divided and Q the largest that did not (0 if none failed). D is 0 when even 1600 mV did not divide.

The bisection assumes a single threshold at each frequency. A failing band above the threshold would only be seen at 1600 mV.

A run of one corner and view takes about 7 minutes on one core on the shared machine (6 min 38 s for tt extracted, 15 min 0 s for tt and ss_hot extracted together, 14 min 21 s for both schematic runs). `make sensitivity` runs tt and ss_hot, each as drawn and with `--schematic`, copies each run folder to build/sensitivity/CORNER_VIEW before the next run empties it, and draws the plot from the four copies.

## Judging the division

A run divides by two when the differential output swings at least 0.3 V peak-to-peak in the judged part, and its first 21 rising zero crossings there each lie within 0.1 input cycle of a grid of two input cycles started at the first crossing. A feedthrough (one cycle), a divide by three, an extra toggle or a slip of the output against the input fails the grid.

The judged window holds 44 input cycles, one output period more than 21 crossings need. With 42 cycles a crossing that fell between the window's start and the first saved point was lost, and a run that divided cleanly showed only 20 crossings and failed. The phase of the output against the input moves with frequency, so whole frequencies were misjudged. In the first runs, with 42 cycles, the extracted divider at tt read no division at 9.5 GHz even at 1600 mV and 994 mV at 9.25 GHz (655 mV with 44 cycles), and the schematic at ss_hot read its minimum as 15.9 mV (13.6 mV). Every point from 1.0 to 3.0 GHz was the same with either window, in all four runs.

The deck judges each run with `meas` to steer the bisection, and writes the judged part of the last passing and the last failing run at each frequency (pass_MHZ.dat, fail_MHZ.dat). A failing run can leave `meas` with no crossing to find, so the bench lists t_edge and t_first as measures that may fail. scripts/sensitivity.py judges both waveforms again and fails when it disagrees with the deck. It also measures the self-oscillation from self_osc.dat and fails when its figure differs from the deck's by more than 1%, or when the sweep stops below twice the self-oscillation.

The grid allows 0.1 cycle over 40 input cycles, so an output that is not locked but runs within 0.25% of half the input frequency passes. This only matters near the minimum, where the locking range is that narrow.

- In a scratch copy of the deck with 150 settling cycles instead of 60 (extracted, tt, 44-cycle window, at 1.0, 2.5, 3.0, 5.5 and 6.0 GHz), every threshold was unchanged except at 6.0 GHz, which read 23.8 against 24.2 mV.
- An earlier check of the same kind ran on the schematic of commit acbe98d with its estimated wire loads, without the second divider and with 42 judged cycles. The thresholds at 1.0 and 2.5 GHz were unchanged, while 10.5 GHz read 9.74 against 8.68 mV and 10.75 GHz 5.02 against 4.88 mV.

In the present bench the branch that covers the carrier's reach does not depend on the settling length, and the depth of the minimum is known to a few percent at tt. ss_hot was not checked.

## Results

Sensitivity bench, `make sensitivity` on commit a19ee9c (tt and ss_hot, each as drawn and with `--schematic`), which wrote the plot above. The same figures came first from a scratch configuration on commit e0fec5c with the same deck, and the two runs agree to every printed digit. scripts/sensitivity.py judged every bracket again and passed in all four runs.

| Figure | tt, extracted | tt, schematic | ss_hot, extracted | ss_hot, schematic |
|---|---|---|---|---|
| Self-oscillation (MHz) | 2883 | 4256 | 2494 | 3664 |
| Twice the self-oscillation (MHz) | 5767 | 8512 | 4988 | 7329 |
| Minimum (mV) | 24.2 at 6.0 GHz | 1.01 or less at 8.5 GHz | 2.06 at 5.0 GHz | 13.6 at 7.5 GHz |
| Largest over 2.0 to 3.0 GHz (mV) | 323 at 2.0 GHz | 373 at 2.0 GHz | 333 at 2.0 GHz | 390 at 2.0 GHz |
| At 2.5 GHz (mV) | 284 | 337 | 280 | 352 |
| Highest frequency divided (GHz) | 9.75 | 14, the top of the sweep | 8.25 | 12.0 |
| div_ma without input | 1.447 | 1.447 | 1.388 | 1.390 |

At 8.5 GHz the schematic at tt divided at every amplitude tried, down to 1.01 mV. The minimum's depth depends on how close a sweep point lands to twice the self-oscillation, which is why ss_hot extracted reads far deeper than tt.

The extraction lowers the self-oscillation by 32% at both corners and the thresholds over 2.0 to 3.0 GHz by 13 to 22% at tt and 15 to 26% at ss_hot. The extracted divider no longer divides at 10 GHz and above at tt, nor at 8.5 GHz and above at ss_hot, even at 1600 mV. Its output there runs at other ratios, 2.5 at 10 GHz and 3 at 10.5 GHz (tt, 1600 mV), with about 0.38 V of swing.

| Input (GHz) | tt, extracted (mV) | tt, schematic (mV) | ss_hot, extracted (mV) | ss_hot, schematic (mV) |
|---|---|---|---|---|
| 1.0 | 425 | 520 | 444 | 520 |
| 1.25 | 390 | 450 | 407 | 463 |
| 1.5 | 363 | 413 | 384 | 431 |
| 1.75 | 342 | 390 | 358 | 407 |
| 2.0 | 323 | 373 | 333 | 390 |
| 2.25 | 305 | 352 | 305 | 368 |
| 2.5 | 284 | 337 | 280 | 352 |
| 2.75 | 264 | 323 | 257 | 333 |
| 3.0 | 242 | 310 | 232 | 314 |
| 3.5 | 204 | 284 | 179 | 280 |
| 4.0 | 162 | 257 | 123 | 246 |
| 4.5 | 120 | 229 | 63.4 | 213 |
| 5.0 | 74.3 | 201 | 2.06 | 176 |
| 5.5 | 26.3 | 174 | 74.3 | 142 |
| 6.0 | 24.2 | 148 | 155 | 105 |
| 6.5 | 81.0 | 120 | 249 | 67.2 |
| 7.0 | 144 | 92.3 | 363 | 26.7 |
| 7.5 | 213 | 62.5 | 520 | 13.6 |
| 8.0 | 292 | 32.2 | 790 | 59.9 |
| 8.25 | 347 | 15.9 | 980 | 83.4 |
| 8.5 | 401 | 1.01 | none | 110 |
| 8.75 | 484 | 14.6 | none | 136 |
| 9.0 | 551 | 32.2 | none | 164 |
| 9.25 | 655 | 49.7 | none | 192 |
| 9.5 | 825 | 68.2 | none | 225 |
| 9.75 | 1084 | 87.1 | none | 257 |
| 10.0 | none | 107 | none | 292 |
| 10.25 | none | 127 | none | 328 |
| 10.5 | none | 146 | none | 373 |
| 10.75 | none | 169 | none | 419 |
| 11.0 | none | 192 | none | 477 |
| 11.25 | none | 216 | none | 551 |
| 11.5 | none | 242 | none | 645 |
| 11.75 | none | 268 | none | 778 |
| 12.0 | none | 301 | none | 966 |
| 12.5 | none | 368 | none | none |
| 13.0 | none | 470 | none | none |
| 14.0 | none | 813 | none | none |

"none" marks a frequency that did not divide by two at 1600 mV.

## Against the buffer

The buffer's swing comes from the prescaler bench on the macro's configuration with the whole carrier path extracted, drawn leaves of commit e0fec5c (`signoff sim signoff/belcross.toml prescaler --corner tt,ss_cold,ss_hot,ff_cold -j 1`, into a private `--out` folder). clk_vpp is the smallest peak-to-peak of the buffer's differential output over 83 carrier cycles, at each of 2.0, 2.25, 2.5, 2.75 and 3.0 GHz. Every run divided by exactly 16.

The curve was run at tt and ss_hot only. ss_cold and ff_cold are compared with the higher of the two extracted curves at each frequency, which is ss_hot at 2.0 GHz and tt from 2.25 to 3.0 GHz (both read 305 mV at 2.25 GHz).

| Corner | Curve | 2.0 GHz | 2.25 GHz | 2.5 GHz | 2.75 GHz | 3.0 GHz |
|---|---|---|---|---|---|---|
| tt | tt | 838 / 323 = 2.59 | 797 / 305 = 2.61 | 759 / 284 = 2.67 | 722 / 264 = 2.73 | 688 / 242 = 2.84 |
| ss_cold | higher | 966 / 333 = 2.90 | 912 / 305 = 2.99 | 860 / 284 = 3.03 | 813 / 264 = 3.08 | 769 / 242 = 3.17 |
| ss_hot | ss_hot | 855 / 333 = 2.57 | 804 / 305 = 2.64 | 758 / 280 = 2.71 | 715 / 257 = 2.78 | 675 / 232 = 2.91 |
| ff_cold | higher | 906 / 333 = 2.72 | 872 / 305 = 2.86 | 838 / 284 = 2.95 | 805 / 264 = 3.05 | 773 / 242 = 3.19 |

Each cell is clk_vpp over the curve, both in mV. The lowest ratio is 2.57 (8.2 dB), at ss_hot and 2.0 GHz. Swing and curve both fall with frequency, and the curve falls faster, so the ratio rises toward 3.0 GHz at every corner. Before the path was drawn, the schematic without the second divider gave ratios of 1.90 to 2.28. The drawn path gives 6 to 9% less swing at tt, while the load and the extraction lower the curve by 26 to 36%.

The ratio compares the buffer's own waveform with ideal sines, and is not a margin on the buffer's waveform. The Prescaler note (Design failures) records a race at ss_hot and 2 GHz when the buffer, then with 400 ohm loads, gave 0.65 Vpp to a divider with the same latches and an earlier tail device. A slow buffer waveform can fail where a sine of the same swing divides.

## Band and reach

The band (2.45 to 2.55 GHz) and the carrier's whole reach (2.0 to 3.0 GHz) lie on the low-frequency branch of every curve. The failing runs there show extra output crossings near the input's zero crossings (output periods of 1.0 to 2.0 input cycles in the failing run at 2.5 GHz, tt extracted), where the latches toggle on their own unless the input passes its balanced point quickly enough.

- The extracted minimum sits at 6.0 GHz at tt and 5.0 GHz at ss_hot, 2.4 and 2.0 times the band's centre and 2.0 and 1.7 times the top of the reach. At 2.5 GHz the curve is 12 times the minimum at tt (284 against 24.2 mV).
- The extracted self-oscillation, 2883 MHz at tt and 2494 MHz at ss_hot, lies inside the reach, and at ss_hot inside the band. It is the divider's output frequency without input. With the carrier in the band the output runs at half the carrier, so the self-oscillation takes no part in the division.

## Divider current

A CML divider that only has to reach 3.0 GHz is usually sized so that twice its self-oscillation sits a little above 3.0 GHz at the slow corner. Its input threshold over the reach is then close to its minimum. The first divider's extracted minimum sits at 5.0 GHz at ss_hot and 6.0 GHz at tt instead, so it carries more current than the reach needs, and the reach falls on the branch where its threshold is high.

As an estimate, at a fixed 0.6 V swing and fixed capacitance the self-oscillation scales with the tail current. Moving twice the ss_hot self-oscillation from 4988 MHz to 3.3 GHz, 10% above the reach, would allow about a third less current, from 1.45 mA to about 1.0 mA, with loads about 1.5 times longer. The estimate is an upper bound on the saving, since the wiring capacitance, about 356 fF in this leaf, does not shrink with the tail. ss_cold and ff_cold have no curve, and the buffer's swing, the second divider's input and the race at 2 GHz would all need rechecking. No size was changed.

## Open points

- The curve has not been run at ss_cold or ff_cold, nor with mismatch.
- With no carrier the first divider runs free, and div_clk comes at its self-oscillation over 8. The datasheet's carrier-path section gives the rates of a scratch run without a carrier, up to 438 MHz at ff_cold. No bench runs the chain without a carrier.
