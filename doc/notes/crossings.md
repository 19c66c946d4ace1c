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
crossing where it was found. In the CI run of b08f72f only the settling carrier at ss_cold_lowrc still misses, and it is listed in signoff/pending.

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
| 3 | gate-line precharge 10 to 40 times, its pass switch a w=200 lvt pfet (scratch deck below) | | 0.731 | | | |
| 4 | as 3, with lvt bypass switches in core_pair and the early_b driver doubled | 0.259 | 0.466 | 0.151 | 0.046 | 0.043 |
| 4, 20 ps kick | attempt 4 under the start-up bench's 20 ps noise kick (doc/notes/startup.md), with the band switches doubled | | 0.651 | | | |
| 5 | as 4, pulse timer 125 to 140 kohm (20 ps kick) | | 0.526 | 0.127 | | |

(settle_error_pct, %, startup bench, one `signoff sim` run each on copies of the
configuration, schematic blocks with the drawn leaves extracted, no mismatch samples.)

The longer pulse let the ring start even later at ss_cold_lowrc and made it worse, so
it was taken back; the 100 kohm filter stays (spice/ring_bias.sp). A scratch study then
raised the bypass resistors in the extracted core and varactor netlists by half, alone
and together: the swing still collapsed at 50 ns and grew only after the pulse in every
case, so the bypass loading is not what stops the start.

The 100 kohm filter adds the resistor's own noise to vch: about 0.65 nV/rtHz at 1 MHz
on the 100 pF line, against about 0.3 nV/rtHz before (hand estimate). The CI run's
phase-noise figures include it.

Attempts 3 and 4 follow the gate line at ss_cold_lowrc in enable runs with the bias
nodes saved. These scratch runs used a copy of benches/startup.sp that saves more nodes
and leaves the seeded runs out, through `signoff sim` on a scratch configuration that
includes benches/long.toml (schematic blocks with the drawn leaves extracted, no
mismatch samples). The copy read 0.736% on the design of attempt 2.

The gate line falls because its replica only sources current, 400 uA at ten times,
while the tank's fall at the tails' start drags the eight gates down through their MIMs
at up to about 0.5 mA. Once vgn is near 1.0 V, a plain pfet switch with its source
there hardly conducts at ss and -40 C. That holds for the line's pass switch in
ring_bias and for the gate bypass switches in the cores. In operating points of one
switch with 0.1 V across it (ss, -40 C, a scratch deck outside the project benches):

| Source voltage (V) | pfet_01v8, w=5 l=0.15, 4 fingers (uA) | pfet_01v8_lvt, w=5 l=0.35, 4 fingers (uA) |
|---|---|---|
| 0.9 | 1.4 | 93 |
| 1.0 | 11 | 139 |
| 1.1 | 51 | 189 |

- Attempt 3 changed ring_bias alone. The gate replica runs at forty times (1.6 mA),
  first through a w=80 plain pass switch (0.689% in the scratch run), then through a
  w=200 lvt pass switch (0.731%, the row above). vgn now held 1.03 V from 50 to 60 ns
  after en, against 0.92 V before, but the gates sat 0.18 V under it, the tail nodes
  stayed near 0.07 V with the tails in triode, and the swing again grew only as the
  pulse ended.
- Attempt 4 keeps attempt 3 and makes the eight gate bypass switches lvt pfets (w=5
  l=0.35, four fingers) in spice/core_pair.sp and layout/core_pair.tcl. It also doubles
  the early_b driver, which now drives the larger pass switch. The gates come within
  0.1 V of vgn by 50 ns after en, and the ring grows from about 52 ns, just before the
  pulse ends at 62 ns. The scratch run read 0.462% with the switch written into a copy of the
  extracted netlist. The row above is from the drawn leaf (`make layout`), through the
  full startup bench, `signoff sim benches/long.toml startup --corner NAME --samples 0`
  at each corner.

What is left at ss_cold_lowrc is the end of the pulse, which comes while the swing is
still growing (attempt 4, scratch run). At 150 ns vgn sits 0.12 V above its settled
value, because the tank's mean rises with the swing as the bypass opens. vtail is 11 mV
low, because its replica is still charging the line when the pulse ends, and the swing
is 1.89 Vpp against 2.17 Vpp in the reference. These terms pull partly against each
other, so 0.466% holds by little. The pulse itself is the lever left, and the RC timer
spreads widely. A scratch deck of ring_bias and tail_mirror alone (design of attempt 3)
gave these pulse lengths after en:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot_lv | ss_cold_lowrc | ss_hot_lowrc | ff_cold_highrc | ff_hot_highrc |
|---|---|---|---|---|---|---|---|---|---|
| Pulse (ns) | 89 | 101 | 120 | 64 | 78 | 62 | 72 | 107 | 127 |

A longer timer would therefore end the pulse close to 150 ns at ff_hot_highrc, where it
is longest.

Attempt 4 on the rows it can move (one `signoff sim` run each, schematic blocks with the
drawn leaves extracted, no mismatch samples):

| Bench: figure | Corner | Attempt 4 | Before |
|---|---|---|---|
| startup: settle_error_pct | ss_cold_lowrc | 0.466 | 0.736 |
| startup: settle_error_pct | ss_cold | 0.046 | 0.026 |
| startup: settle_error_pct | tt | 0.043 | 0.087 |
| startup: settle_error_pct | ff_hot_lv | 0.259 | 0.249 |
| startup: settle_error_pct | ff_hot_highrc | 0.151 | 0.211 |
| startup: startup_ns | ss_cold_lowrc, ss_cold, tt, ff_hot_lv, ff_hot_highrc | 64, 84, 60, 53, 49 | 81 worst |
| reenable: reenable_ns | tt, ss_cold | 50, 64 | |
| curves: ring_idd_ma | tt | 8.527 | 8.528 |
| pnoise: pn_1mhz_dbc (estimate) | ss_cold | -116.93 | -116.9 |

The Before column is the design of attempt 2, from the figures above (ss_cold and tt from
attempt 1's runs) and the README. The
startup runs include the three seeded runs, and every one read neighbour phases of
180.06 to 180.09 degrees. The standing bias circuit did not change (the new switches
are off once the pulse ends), so the tuning, modes and headroom benches were not run
again.

Attempt 4 was made on the bench with the 10 ps noise kick. Under the 20 ps kick that CI
now runs, with the band switches of the gain fix below, the same design read 0.651% at
ss_cold_lowrc, so the 0.466% was one realisation of a figure that moves by about 0.2
points with the kick. Attempt 5 lengthens the pulse by 12% (timer 140 kohm), now that
the ring grows before the pulse ends there: 0.526% at ss_cold_lowrc, and 0.127% with a
45 ns start at ff_hot_highrc, where the pulse is longest (about 142 ns). A longer timer
would end the pulse past the 150 ns check at ff_hot_highrc, so the RC timer has no room
left. The lever that remains is a timer that tracks the bias lines' start-up instead of
R x C, which would change the architecture and was not tried. settle_error_low_rc stays
in signoff/pending with attempt 5's figure. The same two changes also lower the settling
error at the nominal setting (code 01, Vtune 0.9 V) at ss_cold from 0.554% to 0.459%
(attempt 4, 20 ps kick, a copy of the startup bench with the enable and reference runs
moved to that setting, seeded runs left out, drawn leaves extracted), which settle_error, judged at code 11 and
0.2 V, does not cover.

A later reading, with no design change made for it, came from the survey with the
carrier path drawn (below). On commit e0fec5c, with the carrier path extracted and the
start-up deck at a 5 ps step with a 40 ps kick, settle_error read 0.598% at
ss_cold_lowrc, and the row of signoff/crossings.toml read the same. A copy of commit
178640f, which holds attempt 5, read 0.526% with its own deck and 0.567% with the deck of
e0fec5c.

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

No one change reaches 2.5 within the current budget. The table above is a sensitivity
study on copies, not a change to the design.

The slabs' fixed series resistance sets most of the need at code 11 and Vtune 0.2 V
(about 7.2 of the 7.92 mS by hand, 2.1 ohm against 1.92 nH at 2.0 GHz), and the band
switches, both closed there, are the largest part of the rest. Wider switches cost no
current, and their off-state junctions add capacitance only at the clear bits. We
therefore doubled both switches and took the added capacitance back from the base MIM,
sized so that code 01 stays where it was. No tail units were added, since the
ring_current row leaves room for only about six more in each core.

Attempt 1: xsw0 w=80 to 160 (32 fingers) and xsw1 w=160 to 320 (64 fingers), base MIM
18.5 to 18 um (0.70 to 0.66 pF), in spice/band_bank.sp and layout/band_bank.tcl. The
switches stay on the axis, xsw1 moves down 2 um and the base MIM up 2 um, and the cell
grows from 98.4 to 99.9 um tall. `signoff run signoff/ring.toml` ends in SIGNOFF PASS
(DRC, LVS, extraction, ring_alone and the gate-wire fault).

Each figure below is one `signoff sim` run (modes through benches/long.toml, the others
through signoff/belcross.toml, `--samples 0`), schematic blocks with the four drawn
leaves extracted. "Before" is the committed design, run the same way in this work, except
where a CI run is named.

| Bench: figure | Corner | Before | Attempt 1 |
|---|---|---|---|
| modes: ad_min (at least 2.5) | ff_hot_highrc | **2.402** | 2.528 |
| modes: ad_min | tt | 2.960 | 3.083 |
| modes: ad_min | ss_cold | 3.319 | 3.463 |
| modes: ad_min | ss_hot | 2.538 | 2.680 |
| modes: ad_min | ff_cold | 3.697 | 3.802 |
| modes: mode_margin (at least 0) | ff_hot_highrc | 0.309 | 0.316 |
| modes: mode_margin | tt | 0.309 | 0.349 |
| modes: mode_margin | ss_cold | 0.266 | 0.312 |
| modes: mode_margin | ss_hot | 0.278 | 0.275 |
| modes: mode_margin | ff_cold | 0.474 | 0.479 |
| tuning: cover_mhz (at least 0) | ss_hot | 65.79 | 49.62 |
| tuning: cover_mhz | ff_cold | 100.41 | 104.32 |
| tuning: cover_mhz | ss_cold | 84.73 | 67.66 |
| tuning: lowest code tuning (at least 11%) | ss_cold | 11.69 | 11.55 |
| tuning: lowest code tuning | ss_hot | 12.48 | 12.48 |
| tuning: lowest code tuning | ff_cold | 13.68 | 13.57 |
| tuning: lowest swing (at least 1.0 Vpp) | ss_hot | 1.730 | 1.828 |
| tuning: code 01 at Vtune 0.2 and 1.6 V (MHz) | tt | 2267.5, 2595.6 | 2265.5, 2590.1 |
| curves: ring_idd_ma (at most 8.8) | tt | 8.53 (CI run of e599dab) | 8.520 |
| headroom: tail_margin_mv (at least 50) | ss_cold | 299.2 | 298.7 |
| startup: startup_ns (at most 150) | ss_cold | 81 (CI run of e599dab) | 80 |
| startup: settle_error_pct (at most 0.5) | ss_cold | | 0.103 |
| pnoise: pn_1mhz_dbc (estimate) | tt | -118.47 (CI run of e599dab) | -119.09 |

At ff_hot_highrc the lowest gain is still at code 11 and Vtune 0.2 V, now at 2019 MHz,
where the need falls from 7.92 to 7.52 mS. The row is met by 1.1%, and the project's own
lowest gain at the four corners (ss_hot) rises from 2.538 to 2.680. The startup run at
ss_cold also read 180.07 degrees between neighbours and a dc offset of 1e-5 V. The planted
fault with the corner star left out still breaks the mode rule (mode_margin -1.290 at
ff_cold, modes bench). The phase-noise figure at tt is from one run and is compared with
the limits only, not read as an improvement.

The cost is at code 00. The off-state junctions of the wider switches lower its top by
16 to 17 MHz at the slow corners, so the best code spans the band with 49.6 MHz to spare
at ss_hot instead of 65.8 MHz, and code 11 tunes 11.55% at ss_cold instead of 11.69%.
A smaller base MIM would restore code 00 but raise code 01 by nearly as much: in scratch
runs of the mode table at ff_hot_highrc (copies of the extracted netlists with the
switches doubled), the base at 17.5 um instead of 18 um raised the code 00 top by 29 MHz
and code 01 at Vtune 1.6 V by 25 MHz. Half of that step would take the tt carrier from
about 2500 to about 2513 MHz and leave it 37 MHz from its limit, less than the 49.6 MHz
that coverage keeps now, so we kept code 01 in place.

The code 01 points of the tuning bench at tt moved 2 to 5 MHz down, so the carrier should
stay near its CI figure of 2504.5 MHz, but the system bench was not run. Nor were the
reenable, detector and prescaler benches, the startup rows' mismatch samples, or the
other crossings. signoff/crossings.toml's desired_gain row reads 2.528 at ff_hot_highrc
(`signoff sim signoff/crossings.toml modes`), and the row is off signoff/pending.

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

## Survey with the carrier path drawn

We ran the whole survey again on commit e0fec5c. The carrier path's five leaves
(cml_buffer, cml_divider_first, cml_divider_second, cml_to_cmos, tspc_divider) are now
drawn and simulated from their merged extraction, as the four ring leaves are, and the
other blocks stay on their schematics. The start-up bench reads the carrier of its
enable run and settled reference at a 5 ps step, and its noise kick changes every 40 ps
instead of 20 ps (Start-up bench and recogniser, section Carrier step and a coarser
kick). Each cell is one run of the `make crossings` command,
`signoff sim benches/long.toml BENCH --corner CROSSING --samples 0`, with two different
benches running at a time. The commits up to 6a4abd4 change none of the files that these
benches read. A cell in bold missed its row.

| Bench: figure | ff_hot_lv | ss_cold_lowrc | ss_hot_lowrc | ff_cold_highrc | ff_hot_highrc |
|---|---|---|---|---|---|
| modes: mode_margin (at least 0) | 0.418 | 0.477 | 0.397 | 0.316 | 0.315 |
| modes: ad_min (at least 2.5) | 2.729 | 3.792 | 2.920 | 3.445 | 2.529 |
| tuning: cover_mhz (at least 0) | 105.79 | 92.05 | 91.33 | 102.58 | 75.02 |
| tuning: lowest swing (Vpp, at least 1.0) | 1.950 | 2.255 | 2.086 | 2.026 | 1.718 |
| tuning: lowest code tuning (%, at least 11) | 13.72 | 11.71 | 12.88 | 13.32 | 14.01 |
| headroom: tail margin (mV, at least 50) | 118.9 | 243.7 | 148.7 | 331.1 | 217.7 |
| detector: error against the line (%, at most 10) | 1.093 | 1.045 | 1.241 | 0.557 | 0.797 |
| detector: current (mA) | 0.079 | 0.077 | 0.078 | 0.079 | 0.081 |
| prescaler: divide_count (16) | 16 | 16 | 16 | 16 | 16 |
| prescaler: lowest clk_vpp (V, at least 0.4) | 0.600 | 0.705 | 0.620 | 0.839 | 0.667 |
| prescaler: chain current (mA) | 4.38 to 4.42 | 4.26 to 4.30 | 4.30 to 4.34 | 4.40 to 4.45 | 4.45 to 4.50 |
| startup: startup_ns (at most 150) | 52 | 67 | 63 | 49 | 47 |
| startup: neighbour phase (deg) | 180.06 to 180.07 | 180.06 to 180.07 | 180.06 to 180.07 | 180.07 to 180.09 | 180.07 |
| startup: highest dc offset (V) | 1e-4 | 2e-5 | 3e-5 | 3e-5 | 2e-5 |
| startup: carrier at 150 ns (MHz) | 2198.4 | 2229.6 | 2205.3 | 2075.7 | 2049.2 |
| startup: settled carrier (MHz) | 2193.9 | 2243.1 | 2202.7 | 2080.8 | 2047.0 |
| startup: settle_error_pct (at most 0.5) | 0.202 | **0.598** | 0.118 | 0.247 | 0.110 |

(schematic blocks with the nine drawn leaves extracted, no mismatch samples.)

Only the settling carrier at ss_cold_lowrc missed, by 0.098 points. The prescaler's
clock reached at least 99.99% of vdd high and at most 0.01% low at every crossing.

Wall time of each run, while other simulations shared the machine:

| Bench | One run (s) | Five runs (min) |
|---|---|---|
| tuning | 176 to 231 | 16.5 |
| startup | 162 to 191 | 14.4 |
| modes | 28 to 90 | 3.5 |
| prescaler | 35 to 46 | 3.4 |
| detector | 18 to 24 | 1.7 |
| headroom | 10 to 13 | 1.0 |

The 30 runs took 40.5 minutes in all and the survey 26.1 minutes of wall time on two
cores.

### What moved

We compare each figure with the last one this note records at the same crossing: the
table after the changes for modes, tuning and headroom, the 600 ohm table for clk_vpp,
the first run for the detector and the start, and the attempts for settle_error. Three
things changed since. The design changes of commit b08f72f recorded above came first
(band switches doubled with an 18 um base MIM, forty-times gate-line precharge, lvt gate
bypass switches, 140 kohm pulse timer), then the drawn carrier path and the start-up
deck's step and kick. To tell them apart, the same commands ran on two scratch copies
outside the project tree. One is commit 178640f as committed, which holds every design
change above, with the carrier path on its schematics with their estimated wire loads
and the start-up deck at a 20 ps step with a 20 ps kick. The other is the same copy with
the start-up deck of e0fec5c.

Modes, tuning and headroom moved as follows (e0fec5c less the note's last figure):

| Bench: figure | ff_hot_lv | ss_cold_lowrc | ss_hot_lowrc | ff_cold_highrc | ff_hot_highrc |
|---|---|---|---|---|---|
| modes: mode_margin | +0.002 | +0.007 | +0.019 | +0.036 | +0.006 |
| modes: ad_min | +0.121 | +0.133 | +0.130 | +0.115 | +0.127 |
| tuning: cover_mhz | -7.81 | +4.27 | -8.83 | -13.06 | -15.33 |
| tuning: lowest swing (Vpp) | +0.085 | +0.078 | +0.085 | +0.089 | +0.094 |
| tuning: lowest code tuning (points) | -0.15 | -0.10 | -0.07 | -0.03 | -0.08 |
| headroom: tail margin (mV) | +0.1 | -1.0 | +0.1 | -0.7 | -0.2 |

The copy of 178640f read every one of these within 0.0005 of gain, 0.0002 of margin,
0.04 MHz of coverage and 0.0002 Vpp of swing of e0fec5c, with the same code tuning and
headroom, so they moved with the design changes and not with the carrier path. The
doubled band switches are the likely cause, since they moved the same figures the same
way at the four corners (the gain fix above). Here the lowest gain rose by 0.12 to 0.13
and the lowest swing by 0.08 to 0.09 Vpp, and coverage fell at four crossings, as the
switches' off-state junctions lower the top of code 00. At ss_cold_lowrc the coverage
rose by 4.3 MHz instead, and we did not trace which code sets it there. The headroom
bench holds none of the carrier path, and its figures moved by 1 mV at most.

The detector's figures did not move, and divide_count stays at 16 everywhere.

The prescaler's lowest clock swing fell with the drawn carrier path:

| | ff_hot_lv | ss_cold_lowrc | ss_hot_lowrc | ff_cold_highrc | ff_hot_highrc |
|---|---|---|---|---|---|
| lowest clk_vpp, 600 ohm table (V) | 0.650 | 0.767 | 0.678 | 0.927 | 0.733 |
| lowest clk_vpp, e0fec5c (V) | 0.600 | 0.705 | 0.620 | 0.839 | 0.667 |
| change (V) | -0.050 | -0.062 | -0.058 | -0.088 | -0.066 |

The copy of 178640f read the 600 ohm table exactly, so the whole drop comes from the
extraction. The merged netlists hold about 14 fF on each buffer output and 13 fF on each
clock input of the first divider (all capacitors on the net summed), against the 8 fF
and 3 fF wire loads that the schematics estimated. The lowest swing, 0.600 V at
ff_hot_lv, still clears the 0.4 V row by 0.2 V. The chain's current rose by up to
0.02 mA, mostly in cml_to_cmos and the TSPC dividers.

The start-up bench's figures on the three trees:

| Figure | Crossing | Note's last figure | 178640f | 178640f, deck of e0fec5c | e0fec5c |
|---|---|---|---|---|---|
| settle_error_pct | ff_hot_lv | 0.259 (attempt 4, 10 ps kick) | 0.199 | 0.200 | 0.202 |
| settle_error_pct | ss_cold_lowrc | 0.526 (attempt 5) | 0.526 | 0.567 | **0.598** |
| settle_error_pct | ss_hot_lowrc | 0.074 (first run) | 0.111 | 0.104 | 0.118 |
| settle_error_pct | ff_cold_highrc | 0.140 (first run) | 0.217 | 0.249 | 0.247 |
| settle_error_pct | ff_hot_highrc | 0.127 (attempt 5) | 0.127 | 0.109 | 0.110 |
| startup_ns | ff_hot_lv | 51 (first run) | 51 | 51 | 52 |
| startup_ns | ss_cold_lowrc | 79 (first run) | 65 | 66 | 67 |
| startup_ns | ss_hot_lowrc | 67 (first run) | 62 | 62 | 63 |
| startup_ns | ff_cold_highrc | 46 (first run) | 49 | 49 | 49 |
| startup_ns | ff_hot_highrc | 45 (first run) | 45 | 45 | 47 |

- The copy of 178640f gives attempt 5's figures exactly, so the design changes account
  for the earlier start at ss_cold_lowrc (14 ns) and for the higher settling error at
  ss_hot_lowrc and ff_cold_highrc, which the first run predates.
- The new deck moved settle_error by -0.018 to +0.041 points and the start by at most
  1 ns. The kick's realisation changes with its step, and the start-up note reads the
  figure only to about 0.2 points for that reason. At ss_cold_lowrc the finer step raised
  the settled carrier by 1.3 MHz (2241.7 to 2243.0 MHz) and the carrier at 150 ns by only
  0.4 MHz.
- The drawn carrier path, with the same deck and seeds, moved settle_error by -0.002 to
  +0.031 points and the start by up to 2 ns. At ss_cold_lowrc the carrier at 150 ns fell
  by 0.7 MHz while the settled carrier held (2243.0 to 2243.1 MHz), which adds 0.031
  points. We did not trace why the extracted path slows the late settling there.
- The highest dc offset rose from 1e-5 V to between 2e-5 and 1e-4 V (2.2e-4 V at
  ff_hot_lv on the copy of 178640f), against a row of 0.05 V. The neighbour phases did
  not move.

Each comparison run took 192 to 206 s (startup on 178640f), 172 to 209 s (startup with
the deck of e0fec5c), 188 to 228 s (tuning) and 11 to 78 s (the other benches).

### CI configuration

`signoff run signoff/crossings.toml` after the survey took 137 s and ended in SIGNOFF
OPEN, with 5 of 6 rows met and settle_error_low_rc failed and pending:

| Row | Crossing | Figure |
|---|---|---|
| prescaler_sweep_ratio | ss_hot_lowrc | 16 cycles |
| prescaler_sweep_high | ss_hot_lowrc | 99.99% |
| prescaler_sweep_low | ss_hot_lowrc | 0.01% |
| desired_gain | ff_hot_highrc | 2.529 |
| settle_error_hot | ff_hot_lv, ff_hot_highrc | 0.202%, 0.110% |
| settle_error_low_rc | ss_cold_lowrc | **0.598%** |

These are the survey's figures, since the two settling rows leave out only the seeded
runs, which come after the enable run and the reference.
