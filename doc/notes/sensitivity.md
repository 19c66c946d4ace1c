# First divider sensitivity

cml_divider_first is a master-slave CML latch pair with 75 tail units (0.75 mA) a latch and 800 ohm loads. In the macro it takes the carrier from cml_buffer (600 ohm loads, 1.4 mA tail) through clk_p and clk_n, each with 50 fF of pin load. Its sensitivity curve is the smallest differential input that it still divides by two, against input frequency. Without input the latch pair runs as a two-stage ring, and the curve has its minimum where the input is twice that self-oscillation frequency. It rises on both sides.

![Sensitivity of the first divider](../img/sensitivity.png)

The plot comes from the schematic runs at tt and ss_hot listed under Results.

## Bench

benches/sensitivity.sp holds the divider alone. vbn comes from a 200 uA reference into 20 copies of the w=2 l=1 diode unit, as in the prescaler bench, and every run starts with 20 fC into xdiv1.mp to move the divider off its balanced state. The clock level is read from a cml_buffer whose inputs sit on its own centre tap, in an operating point at the start of the run (1.398 V at tt, 1.251 V at ss_hot). clk_p and clk_n are ideal antiphase sines around that level, and the buffer drives nothing. The divider's outputs carry only the schematic's wire loads.

Input amplitudes are given in mV peak-to-peak differential, the unit of the prescaler bench's clk_vpp. Each side swings a quarter of that value around the clock level.

- The self-oscillation (self_osc_mhz) is read with no input over 40 output cycles after the first 10 ns of a 30 ns run. The divider's supply current over the same window is printed as div_ma.
- The sensitivity is found at 38 frequencies from 1.0 to 14 GHz, in 250 MHz steps over 1.0 to 3.0 GHz and 8.0 to 12 GHz and in 500 MHz to 1 GHz steps elsewhere. At each frequency 1600 mV is tried first, and the amplitude is then bisected on a log scale between 1 and 1600 mV in nine steps, which brackets the threshold to 1.5%.
- Each run settles for 60 input cycles, which are not judged, and the next 42 cycles are judged.
- Each frequency prints a line `point: mhz F pass_mv P fail_mv Q divides D`, where P is the smallest amplitude that divided and Q the largest that did not (0 if none failed). D is 0 when even 1600 mV did not divide.

The bisection assumes a single threshold at each frequency. A failing band above the threshold would only be seen at 1600 mV.

One corner takes about 4 minutes on one core (8 min 12 s for tt and ss_hot together, with the script). `make sensitivity` runs tt and ss_hot, each as drawn and with `--schematic`, copies each run folder to build/sensitivity/CORNER_VIEW before the next run empties it, and draws the plot from the four copies.

## Judging the division

A run divides by two when the differential output swings at least 0.3 V peak-to-peak in the judged part, and its first 21 rising zero crossings there each lie within 0.1 input cycle of a grid of two input cycles started at the first crossing. A feedthrough (one cycle), a divide by three, an extra toggle or a slip of the output against the input fails the grid.

The deck judges each run with `meas` to steer the bisection, and writes the judged part of the last passing and the last failing run at each frequency (pass_MHZ.dat, fail_MHZ.dat). scripts/sensitivity.py judges both waveforms again and fails when it disagrees with the deck. It also measures the self-oscillation from self_osc.dat and fails when its figure differs from the deck's by more than 1%, or when the sweep stops below twice the self-oscillation.

The grid allows 0.1 cycle over 40 input cycles, so an output that is not locked but runs within 0.25% of half the input frequency passes. This only matters near the minimum, where the locking range is that narrow. In a scratch copy of the deck at tt with 150 settling cycles instead of 60, the thresholds at 1.0 and 2.5 GHz were unchanged, while 10.5 GHz read 9.74 mV against 8.68 mV and 10.75 GHz read 5.02 mV against 4.88 mV. The depth of the minimum is therefore known to about 12%, and the branch that covers the band is not affected.

## Results

Schematic, sensitivity bench (`make sensitivity SENSITIVITY_VIEWS=schematic`, which runs `signoff sim benches/long.toml sensitivity --corner C --schematic` at tt and ss_hot). cml_divider_first and cml_buffer were the schematics of commit acbe98d, with their wire loads. The drawn divider is not yet listed with its layout, so the extracted columns will follow when it is.

| Figure | tt | ss_hot |
|---|---|---|
| Self-oscillation (MHz) | 5329 | 4600 |
| Twice the self-oscillation (MHz) | 10658 | 9199 |
| Minimum (mV) | 4.88 at 10.75 GHz | 11.4 at 9.25 GHz |
| Largest over 2.0 to 3.0 GHz (mV) | 437 at 2.0 GHz | 457 at 2.0 GHz |
| At 2.5 GHz (mV) | 401 | 425 |
| div_ma without input | 1.447 | 1.390 |

Every frequency divided by two at 1600 mV or less at both corners.

| Input (GHz) | tt (mV) | ss_hot (mV) |
|---|---|---|
| 1.0 | 664 | 655 |
| 1.25 | 559 | 559 |
| 1.5 | 498 | 513 |
| 1.75 | 457 | 477 |
| 2.0 | 437 | 457 |
| 2.25 | 419 | 437 |
| 2.5 | 401 | 425 |
| 2.75 | 390 | 413 |
| 3.0 | 379 | 395 |
| 3.5 | 358 | 373 |
| 4.0 | 337 | 347 |
| 4.5 | 314 | 323 |
| 5.0 | 296 | 292 |
| 5.5 | 272 | 264 |
| 6.0 | 253 | 235 |
| 6.5 | 229 | 204 |
| 7.0 | 204 | 169 |
| 7.5 | 179 | 134 |
| 8.0 | 153 | 97.7 |
| 8.25 | 140 | 78.7 |
| 8.5 | 129 | 58.2 |
| 8.75 | 115 | 37.8 |
| 9.0 | 101 | 16.1 |
| 9.25 | 85.8 | 11.4 |
| 9.5 | 71.2 | 26.0 |
| 9.75 | 56.5 | 50.4 |
| 10.0 | 41.2 | 74.3 |
| 10.25 | 25.6 | 101 |
| 10.5 | 8.68 | 127 |
| 10.75 | 4.88 | 155 |
| 11.0 | 21.8 | 184 |
| 11.25 | 39.4 | 216 |
| 11.5 | 57.3 | 246 |
| 11.75 | 75.4 | 280 |
| 12.0 | 95.0 | 319 |
| 12.5 | 134 | 401 |
| 13.0 | 176 | 513 |
| 14.0 | 272 | 1165 |

The minimum sits at 10.75 GHz at tt and 9.25 GHz at ss_hot, about four times the band (2.45 to 2.55 GHz). The band and the carrier's whole reach of 2.0 to 3.0 GHz lie on the low-frequency branch. The failing runs there show extra output crossings near the input's zero crossings, where the latches toggle on their own unless the input passes its balanced point quickly enough. On this branch the curve is 80 times its minimum at tt (401 against 4.88 mV at 2.5 GHz) and 37 times at ss_hot.

## Against the buffer

The buffer's swing comes from the prescaler bench on the schematics of commit acbe98d (`signoff sim signoff/belcross.toml prescaler --corner tt,ss_cold,ss_hot,ff_cold -j 1 --schematic`), one clk_vpp at each of 2.0, 2.25, 2.5, 2.75 and 3.0 GHz. The sensitivity curve was run at tt and ss_hot only, so ss_cold and ff_cold are compared with the ss_hot curve, which is the higher of the two over 2.0 to 3.0 GHz.

| Corner | clk_vpp, 2.0 to 3.0 GHz (mV) | Curve compared | Lowest ratio of swing to curve |
|---|---|---|---|
| tt | 894 to 755 | tt | 1.99 (6.0 dB) at 3.0 GHz |
| ss_cold | 1041 to 857 | ss_hot | 2.17 (6.7 dB) at 3.0 GHz |
| ss_hot | 924 to 753 | ss_hot | 1.90 (5.6 dB) at 3.0 GHz |
| ff_cold | 954 to 837 | ss_hot | 2.09 (6.4 dB) at 2.0 GHz |

The buffer gives about twice the swing of the curve over the whole reach. Both fall with frequency, so the ratio stays between 1.90 and 2.28. The ratio compares the buffer's own waveform with ideal sines, and is not a margin on the buffer's waveform. The Prescaler note (Design failures) records a race at ss_hot and 2 GHz when the buffer, then with 400 ohm loads, gave 0.65 Vpp to a divider with the same latches and an earlier tail device. That is 1.4 times this curve there, so a slow buffer waveform can fail where a sine of the same swing divides.

## Divider current

A CML divider that only has to reach 3.0 GHz is usually sized so that twice its self-oscillation sits a little above 3.0 GHz at the slow corner. Its input threshold over the reach is then close to its minimum. The first divider's minimum sits near 10 GHz instead, so it carries more current than the band needs, and the band falls on the branch where its threshold is high. Its 1.5 mA is, with the buffer's, the largest item of the clock path's budget. A divider with less current and larger loads, keeping the 0.6 V swing, would lower the self-oscillation and move the minimum toward the reach. It has not been sized or simulated, and the buffer's swing, the second divider's input and the race at 2 GHz would all need rechecking.

In a scratch copy of the deck at tt with cml_divider_second on the outputs, as in the chain (schematics of acbe98d), the self-oscillation fell to 4025 MHz, and the thresholds at 2.0, 2.5 and 3.0 GHz fell to 368, 337 and 305 mV. The bench without that load therefore reads 19 to 24% above the chain's thresholds in the reach, and the ratios above are that much larger in the chain.

## Open points

- The extracted columns wait for the drawn divider. `make sensitivity` runs both views as soon as its layout keys are in signoff/blocks.toml.
- The curve has not been run at ss_cold or ff_cold, nor with mismatch.
- The bench leaves the second divider off the outputs, as described above.
