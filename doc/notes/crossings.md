# Range crossings

The four corners of the specification pair slow transistors with high-R, high-C
passives and fast ones with low-R, low-C passives. The specification's ranges allow the
other pairings too, so each block's shortest bench was run once, outside CI, at the
crossings below (`make crossings`, through benches/long.toml; one `signoff sim` run
each, schematic blocks with the four drawn leaves extracted, no mismatch samples). Slow
and cold at 1.71 V is the ss_cold corner, which CI runs.

| Crossing | Transistors | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_hot_lv | ff | 1.71 | 85 | low R, low C |
| ss_cold_lowrc | ss | 1.71 | -40 | low R, low C |
| ss_hot_lowrc | ss | 1.71 | 85 | low R, low C |
| ff_cold_highrc | ff | 1.89 | -40 | high R, high C |
| ff_hot_highrc | ff | 1.89 | 85 | high R, high C |

## First run

The design as committed before this survey (buffer loads l=2.9, channel-line filter
500 kohm). A cell in bold missed a row.

| Bench: figure | ff_hot_lv | ss_cold_lowrc | ss_hot_lowrc | ff_cold_highrc | ff_hot_highrc |
|---|---|---|---|---|---|
| modes: mode_margin | 0.417 | 0.470 | 0.378 | 0.280 | 0.310 |
| modes: ad_min (at least 2.5) | 2.595 | 3.659 | 2.790 | 3.331 | **2.391** |
| tuning: cover_mhz | 109.84 | 87.89 | 100.02 | 115.61 | 84.13 |
| tuning: lowest swing (Vpp) | 1.848 | 2.178 | 2.001 | 1.937 | 1.611 |
| tuning: lowest code tuning (%) | 14.23 | 11.82 | 12.97 | 13.35 | 14.36 |
| headroom: tail margin (mV) | 119.4 | 244.7 | 148.6 | 331.8 | 217.6 |
| detector: error against the line (%) | 1.093 | 1.045 | 1.241 | 0.557 | 0.797 |
| prescaler: divide_count | 16 | 16 | **no value** | 16 | 16 |
| prescaler: lowest clk_vpp (V) | 0.589 | 0.683 | **no value** | 0.858 | 0.684 |
| startup: startup_ns | 51 | 79 | 67 | 46 | 45 |
| startup: neighbour phase (deg) | 180.06 to 180.07 | 180.06 to 180.08 | 180.06 to 180.07 | 180.06 to 180.09 | 180.07 to 180.08 |
| startup: dc offset (V) | 1e-5 | 1e-5 | 1e-5 | 1e-5 | 1e-5 |
| startup: settle_error_pct (at most 0.5) | **0.712** | **0.735** | 0.074 | 0.140 | **0.597** |

The detector drew 0.077 to 0.081 mA at every crossing. Four cases missed: the
prescaler at ss_hot_lowrc, the settling carrier at three crossings, and the desired
mode's gain at ff_hot_highrc. Each stays in CI as a row of signoff/crossings.toml at the
crossing where it was found; the two still missed are listed in signoff/pending.

## Prescaler at slow, hot, low-R

At 3.0 GHz div_clk gave 4 rising edges in 84 carrier cycles, and the first divider's
output was 0.4 Vpp of carrier feedthrough instead of a divided clock. The buffer's loads
fall 15% with the low-R corner, and the clock's swing and edges with them. The loads are
now 600 ohm (doc/notes/prescaler.md has the sweep). After the change the prescaler bench
gives 16 cycles in every period at all five crossings and all four corners:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot_lv | ss_cold_lowrc | ss_hot_lowrc | ff_cold_highrc | ff_hot_highrc |
|---|---|---|---|---|---|---|---|---|---|
| divide_count | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| lowest clk_vpp (V) | 0.755 | 0.857 | 0.753 | 0.837 | 0.650 | 0.767 | 0.678 | 0.927 | 0.733 |

(prescaler bench, one `signoff sim` run at each corner, schematic of the clock path.)

## Settling carrier

settle_error compares the carrier 150 ns after enable with the settled reference,
which starts from the quiet ring's operating point with en high and runs from the
oscillating tank mean. Two separate causes were found, from scratch enable runs of
400 ns with the bias lines saved (schematic blocks, drawn leaves extracted).

Fast and hot. At ff_hot_lv the carrier held at 2185.3 to 2186.3 MHz from 100 to
375 ns, so the enable run was settled on its own time scale, but the reference read
2170.4 MHz. In the operating point the channel line vch sat at 1.436 V while its divider
node c0 sat at 1.394 V: about 84 nA of leakage into the varactor channels and the line's
switches at 85 C flowed back through the 500 kohm filter resistor and lifted vch by
42 mV. The enable run precharges vch to the divider's level, and the 500 kohm and 100 pF
then take 50 us to add the leakage's share. The gate line sat 31 mV lower in the operating point than in the enable run, likely the
leakage of the n-wells on it through its own 500 kohm; it pulls the carrier less.

Slow, cold, low-R. At ss_cold_lowrc the enable pulse is shortest (65 ns, against
93 ns at tt and 105 ns at ss_cold), and the ring does not grow under it: a first swing
of 0.09 Vpp at 45 ns collapses to 0.006 Vpp by 55 ns, when the gate line falls to
0.93 V (1.10 V in the operating point) as the tank's mean drops, and the swing grows
only after the pulse ends. The tank's mean then rises by 0.25 V with bypass switches
open, and the channels take that step behind their 246 kohm resistors: their mean sat
0.12 V above vch at 150 ns, which lowers the carrier.

| Attempt | Change | ff_hot_lv | ss_cold_lowrc | ff_hot_highrc | ss_cold | tt |
|---|---|---|---|---|---|---|
| before | | 0.712 | 0.735 | 0.597 | | |
| 1 | pulse timer 125 to 145 kohm, channel-line filter 500 to 100 kohm | 0.188 | 1.441 | 0.228 | 0.026 | 0.087 |
| 2 | timer back to 125 kohm, filter kept at 100 kohm | 0.249 | 0.736 | 0.211 | | |

(settle_error_pct, %, startup bench, one `signoff sim` run each on copies of the
configuration, schematic blocks with the drawn leaves extracted, no mismatch samples.)

The longer pulse let the ring start even later at ss_cold_lowrc and made it worse, so
it was taken back; the 100 kohm filter stays (spice/ring_bias.sp). A scratch study then
raised the bypass resistors in the extracted core and varactor netlists by half, alone
and together: the swing still collapsed at 50 ns and grew only after the pulse in every
case, so the bypass loading is not what stops the start. The next attempt is the gate
line's precharge at ss_cold with low-R passives. settle_error_low_rc is listed in
signoff/pending with 0.736%.

The 100 kohm filter adds the resistor's own noise to vch: about 0.65 nV/rtHz at 1 MHz
on the 100 pF line, against about 0.3 nV/rtHz before (hand estimate). The CI run's
phase-noise figures include it.

## Desired-mode gain at fast, hot, high-R, high-C

At ff_hot_highrc the lowest gain is at code 11 and Vtune 0.2 V (2000 MHz), 2.39 against
the project's 2.5; the ring still starts there in 45 ns. The cores give 19.0 mS against
8.0 mS needed, where ss_hot gives 20.2 mS against 7.9 mS (modes bench, `signoff sim
benches/long.toml modes` at each corner, drawn leaves extracted): hot transistors lose gm, and
the high-C passives lower the frequency and the tank's parallel resistance. Scratch runs
of the mode table at that crossing, on edited copies of the extracted netlists:

| Change | ad_min | Cost |
|---|---|---|
| none | 2.394 | |
| bank switches twice as wide | 2.492 | code 00 top 27 MHz lower |
| tails 5% stronger (220 units) | 2.477 | ring current about 8.93 mA, over the 8.8 mA budget |
| both pairs 20% wider | 2.434 | code 00 top 51 MHz lower |

No one change reaches 2.5 within the current budget; wider bank switches with a few
more tail units would, with the band plan and core_pair redrawn. No design attempt has
been made yet (the table above is a sensitivity study on copies, not a change to the
design). Not mended yet:
desired_gain at ff_hot_highrc is listed in signoff/pending with 2.40 (2.39 before the
channel-line change).

## After the changes

The mode table, tuning and headroom benches were run again at every crossing with the
600 ohm buffer loads and the 100 kohm channel-line filter (one `signoff sim` run each,
schematic blocks with the drawn leaves extracted). The detector bench does not hold the
changed parts and was not run again.

| Bench: figure | ff_hot_lv | ss_cold_lowrc | ss_hot_lowrc | ff_cold_highrc | ff_hot_highrc |
|---|---|---|---|---|---|
| modes: mode_margin | 0.416 | 0.470 | 0.378 | 0.280 | 0.309 |
| modes: ad_min (at least 2.5) | 2.608 | 3.659 | 2.790 | 3.330 | **2.402** |
| tuning: cover_mhz | 113.60 | 87.78 | 100.16 | 115.64 | 90.35 |
| tuning: lowest swing (Vpp) | 1.865 | 2.177 | 2.001 | 1.937 | 1.624 |
| tuning: lowest code tuning (%) | 13.87 | 11.81 | 12.95 | 13.35 | 14.09 |
| headroom: tail margin (mV) | 118.8 | 244.7 | 148.6 | 331.8 | 217.9 |
| startup: settle_error_pct | 0.249 | **0.736** | | | 0.211 |

The settle_error figures are attempt 2's above. The first whole run of
signoff/crossings.toml (kind models, as belcross.toml) read the same 0.736% and 2.402,
and met the other four rows.

## In CI

signoff/crossings.toml holds the cases, run whole by `make test`:

| Row | Crossings | Bench |
|---|---|---|
| prescaler_sweep_ratio, _high, _low | ss_hot_lowrc | prescaler |
| desired_gain | ff_hot_highrc | modes |
| settle_error_hot | ff_hot_lv, ff_hot_highrc | startup, enable run and reference only |
| settle_error_low_rc | ss_cold_lowrc | startup, enable run and reference only |

The configuration is of kind models, as belcross.toml. Its first run as kind analog failed
every row because the schematic blocks (ring_bias, the clock path, the detector) have no
layout, which kind analog requires; under kind models they are simulated from their
schematics and the four drawn leaves from their extraction.

The two settling rows set seeded_runs=0 (a row's `at`), which leaves the startup deck's
three seeded runs out; those rows read only the enable run and the reference.
