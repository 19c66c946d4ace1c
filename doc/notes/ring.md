# Ring

The ring is four corners of a square of slab inductors. Slab k runs from end ak to end bk, and corner k (core_pair, varactor_pair and band_bank) sits between b(k-1) and ak. In the desired mode every A end swings against every B end, the slab mid-points m0 to m3 are quiet and each core sees one slab of 1.92 nH across its port. The tank, the mid-point dampers and the corner star are described in the plan, and we use its values except where noted below.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| iref | input | 200 uA sunk into the mirror diode |
| en | input | CMOS, high runs the tails and the bias |
| vtune | input | varactor gates, 0.2 to 1.6 V, frequency rises with vtune |
| band1, band0 | input | CMOS, static band code, a set bit adds capacitance |
| a0, b0 .. a3, b3 | inout | slab ends, for the detector and its dummies |
| loop_p, loop_n, loop_ct | inout | pick-up loop ends and centre tap, biased by the CML buffer |
| vbn | output | gate line of the w=1 l=0.5 unit sinks in the other blocks |

Inside ring the probe nets are m0 to m3 (slab mid-points), tail0 to tail3 (core tails), vtail, vgn and vch (bias lines) and pulse_b (bypass control, low while disabled and during the start-up run of the timer). The cores are xcore0 to xcore3, and each core's coupled gates are xcoreK.gate_p and xcoreK.gate_n. The varactor channels are xvarK.chan_p and xvarK.chan_n.

## Blocks

**tank.** Each slab is two 1.0 nH halves with 1.05 ohm each and 60 fF to substrate at both ends and the mid-point. Facing halves of opposite slabs couple with k = -0.04 in the ring's rotational sense. The cross arms and the star lines are as planned. The pick-up loop is two 0.5 nH halves about loop_ct, and each loop half couples with k = 0.05 to every slab half, which is k = 0.10 between the loop and each slab.

**core_pair.** The pfets (64 fingers of w=5 l=0.15) are cross-coupled at dc. The nfets (32 fingers of w=4 l=0.15) take the opposite node through 1.5 pF MIMs and sit at vgn through 51 kohm. The tail is 210 copies of the w=2 l=1 mirror unit. Both pairs are wide so that the desired mode's small-signal gain reaches 2.5 at code 11 and vtune 0.2, where the inductor's fixed series resistance makes the tank the lossiest.

**varactor_pair.** Each side is an inversion-mode pfet (136 fingers of w=5 l=0.35), gate on vtune and well on vdd, with source and drain coupled to the tank node by 9 pF and biased from vch through 246 kohm. A low vtune inverts the channel and lowers the frequency, so the tuning slope is positive.

**band_bank.** A fixed 0.66 pF MIM across the port sets the bulk of the tank capacitance (1.07 pF before the leaves were drawn, see DR19 below, and 0.70 pF until the switches were doubled for the fast, hot crossing). Bit 0 switches one 0.40 pF MIM per side and bit 1 two, through an nfet across the two switched plates (w=160 and w=320). A clear bit pulls both plates to vdd through 20 kohm, so the switch stays off and its junctions stay reverse biased over the whole swing.

**mode_damper and corner_star.** 25 ohm and 5 pF from each mid-point to vss, and 50 ohm from each slab end to its star line. The star is a third of the plan's 150 ohm because the cores, once wide enough for the desired gain, left the alternate mode undamped at 150 ohm (tt) and at 75 ohm (ss_cold). In the desired mode every star line carries no current, so only mismatch makes the star cost anything.

**tail_mirror and ring_bias.** The mirror diode is 20 units of w=2 l=1 on iref, drawn with its disable switch and the tail line's filter (477 kohm in five 0.35 um strips, sixteen 29 um MIMs, 27 pF) in tail_mirror, a leaf of its own beside ring_bias. vbn is the diode node behind 60 ohm in ring_bias, and every sink on it in the other blocks is the same unit repeated. The tail line (vtail) is the diode's voltage through the filter. The nfet gate line (vgn) comes from a one-finger replica of the core nfet on a 7.9 kohm resistor, which holds the tail about 0.3 V above vss over corners. The varactor channel line (vch) is a divider between vdd and a low-density replica of the varactor pfet. The gate line is filtered by 500 kohm and the channel line by 100 kohm (500 kohm until the crossings, doc/notes/crossings.md). A timer of 140 kohm and 1 pF, emptied while en is low, gives a run of about 100 ns after en at tt. During the run:

- a follower lifts the diode node to within about 0.15 V of its value, since iref alone needs about 15 ns to charge the 3 pF of gate load that the other blocks put on vbn;
- replicas at ten times (tail line), forty times (gate line) and two hundred times (channel line) the standing current drive each line through a pass switch;
- every coupled node is tied to its line through a resistor and a switch (3 kohm for the eight nfet gates, 1.6 kohm for the eight varactor channels).

The gate line's pass switch and the eight gate bypass switches are low-threshold pfets (pfet_01v8_lvt), because a plain pfet with its source near 1.0 V hardly conducts at ss and -40 C (doc/notes/crossings.md).

While en is low pulse_b is low too, so the gate and channel lines, the coupled nodes and the tank all rest near vdd, and the charge on the coupling MIMs is close to its final value before enable.

At the quiet operating point at tt the lines sit at vtail = vbn = 0.835 V, vgn = 1.097 V and vch = 1.492 V, the tails at 0.318 V and the tank at 1.005 V. The ring draws about 8.15 mA there, of which about 0.3 mA is iref and the bias branches (operating point outside the project benches, with the benches' loads). In oscillation the tails carry slightly more, because their mean Vds rises.

## Start state of the benches

The ring benches start with the tank held at its oscillating mean for the first 10 ps (benches/settled_start.inc), so each MIM-coupled node starts with its settled charge. The tuning bench finds that mean at each code and vtune end from a 30 ns run of its own, started from the enabled quiet level plus 0.20 V, and its measured 40 ns run starts from the mean that the short run settles at. The startup, system and pnoise benches read the mean in the same way from their own runs. The coupled nodes then start at their lines' values, which is where they settle, because their bias resistors carry no dc current.

The first tuning bench used the quiet level plus a fixed 0.20 V read at tt, at every corner. That step was read from two 150 ns runs at tt, code 01, vtune 0.9 V outside the project benches (an enable run settling at 1.208 V and a run with every coupled node tied to its line, 1.207 V, against a quiet level of 1.005 V), and it was never checked at the other corners.

The slab ends cannot be given their antiphase start as initial conditions, because ngspice holds initial-condition nodes through the operating point, and a held difference across a slab puts a current of amperes into its inductors. The benches instead kick every slab with 4 mA for 0.2 ns from its B end into its A end, which starts the desired pattern at about 0.2 V per end.

## Mode table

benches/modes.sp linearises the whole ring, with its loads, at its quiet operating point. Unit currents drive the eight slab ends in each mode's pattern, and zero-volt sources in the core ports separate the cores' current from the passive network's. A mode's frequency is where the ring's susceptance in that pattern rises through zero, and its gain A is the cores' negative conductance over the passive conductance there. The patterns are the desired mode, a quadrature mode (A end of slab k at 90k degrees, B ends opposite), the alternate mode (both ends of slab k at 180k degrees) and a cross mode (both ends at 90k degrees). The other quadrature and cross modes are their mirror images.

The quadrature mode sits above the desired mode rather than below it as in the plan, because most of our capacitance is across the core ports (the base MIM and the cores' own), and a mode with the ports 90 degrees apart sees only half of it. In that pattern the pfet pair also works as two diodes on the ports' common part, so the cores load the mode instead of driving it.

## First-cut results (schematic)

The figures in this section are from the first cut, before the leaves were drawn, with the varactors and pairs written as single multi-finger devices.


Schematic, tuning bench, tt. Frequencies in MHz.

| Code | vtune 0.2 V | vtune 1.6 V | swing at 0.2 V (Vpp) | swing at 1.6 V (Vpp) |
|---|---|---|---|---|
| 00 | 2320 | 2697 | 1.84 | 2.39 |
| 01 | 2239 | 2581 | 1.72 | 2.26 |
| 10 | 2165 | 2477 | 1.60 | 2.12 |
| 11 | 2098 | 2384 | 1.50 | 2.00 |

Code 01 at vtune 0.9 V gives 2509 MHz and 2.09 Vpp (tuning bench cut to that one point, tt).

Schematic, one run of the tuning and headroom benches at each corner:

| Corner | cover_mhz | best code | code tuning (%) | lowest swing (Vpp) | tail_margin_mv |
|---|---|---|---|---|---|
| tt | 129.8 | 00 | 13.6 to 16.2 | 1.50 | 195 |
| ss_cold | 35.7 | 00 | 11.3 to 14.3 | 1.44 | 253 |
| ss_hot | 32.5 | 00 | 12.3 to 14.8 | 1.33 | 175 |
| ff_cold | 126.5 | 01 | 14.8 to 17.5 | 1.70 | 212 |

tail_margin_mv is the smallest value of Vds less Vds,sat of the tail over the last ten cycles, taken point by point.

Mode table at code 01 (modes bench, tt, schematic). need is the passive conductance per slab end in mS.

| Mode | f at 0.2 V | need | A | f at 1.6 V | need | A |
|---|---|---|---|---|---|---|
| desired | 2174 | 7.7 | 2.86 | 2545 | 5.4 | 4.03 |
| quadrature | 2422 | 33.7 | -0.01 | 2955 | 39.7 | -0.06 |
| alternate | 1205 | 29.7 | 0.74 | 1428 | 28.5 | 0.77 |
| cross | 1419 | 27.6 | 0.31 | 1768 | 25.8 | 0.39 |

The desired mode is near the plan's 2.50 GHz at the middle of the range, and the cross mode sits at the plan's 1.41 GHz at vtune 0.2 V. The alternate mode is lower (1.2 to 1.4 GHz) and the quadrature mode higher (2.4 to 3.0 GHz) than the plan's 1.41 and 2.40 GHz, for the reason given above.

| Corner | mode_margin | ad_min |
|---|---|---|
| tt | 0.262 | 2.59 |
| ss_cold | 0.118 | 2.88 |
| ss_hot | 0.256 | 2.21 |
| ff_cold | 0.348 | 3.26 |

ad_min is at code 11, vtune 0.2 V at every corner. At tt mode_margin is set by the alternate mode at the same end of the range.

A 100 ns enable run at tt outside the project benches (en stepped at 5 ns from a quiet ring, one 10 fC kick on a0 to break the symmetry, code 01, vtune 0.9 V) oscillates from about 25 ns in the desired pattern: A ends in phase, B ends at 180 degrees, mid-points under 1 mV. Between 85 and 100 ns, while the run of the timer ends, it runs at 2528 MHz. A 160 ns run of the same kind gives 2515 MHz between 140 and 160 ns, 0.27% above the 2508 MHz of the run with the coupled nodes tied to their lines.

## Design failures

Figures in this section come from enable runs at tt outside the project benches, unless a bench is named.

- The first gate-bypass switches were pfets with the well on vdd. At vgn (1.1 V) the body effect leaves them no overdrive, the gates stayed near 0.5 V after enable, and the ring did not start. The switches now sit in their own n-well on vgn.
- The tank rests near vdd while disabled and falls about 0.6 V at enable, which drags the coupled nodes down through their MIMs. We first precharged the lines from vss, and the gate line could not recharge eight gates in time. Lines and coupled nodes now rest at vdd while disabled, so the fall at enable brings them close to their final value.
- The channel line's precharge was first a head switch and a sink switched on separate signals. The sink stopped half a nanosecond before the head, and the line jumped 0.12 V at the end of the pulse. The precharge now drives the line through one pass switch that opens before the sources stop.
- At the end of the pulse the precharge sources kicked the diode node by up to 44 mV while the tail line's pass switch was still closed, and vtail settled 8 mV low for microseconds. The pass switches now open first (pulse_bn, early_b), then the bypass switches (pulse_b), then the sources (pulse).
- A bypass switch directly on a coupled node sees the full swing. Its conduction is not symmetric and its drain junction conducts at the peaks, so the node settled 60 to 140 mV away from the mean that its bias resistor holds, and the carrier 150 ns after enable was 1.2% high. Each bypass is now a resistor in series with a wide switch, the resistor takes the swing, and the carrier 140 to 160 ns after enable is 0.27% above the settled one.
- The ten-times gate replica used one device of w=40 nf=10 against a standing replica of w=4 nf=1. The kit's threshold shift follows total width, so the precharged line sat 10 mV low. Every scaled replica and mirror is now a repeated unit.
- With vch fixed at vdd less 0.4 V, the C-V transition fell to about 0.1 V of vtune at ss_cold and each code tuned only 6.3 to 9.4% there (tuning bench, ss_cold). vch now follows 40% of a replica pfet's threshold.
- The desired gain at code 11, vtune 0.2 V was 2.06 with the first core and 2.46 with the wider one. The band switches, at w=40 and w=80, took about 4% of the tank conductance at code 11, and doubling them brought ad_min to 2.58 (modes bench, tt).
- With the star at 75 ohm, the alternate mode reached A = 1.1 at code 11, vtune 0.2 V at ss_cold, against a rule limit of 1.0 there (mode_margin -0.075, modes bench). At 50 ohm mode_margin is positive at every corner.

## Open points

- The coupled gates and channels still settle for microseconds after the start-up run if the amplitude is still growing when it ends. The run is about 100 ns at tt, more than three times the plan's 30 ns, to cover the growth from a small kick.
- The gate line during the run is about 35 mV below its standing value, because the short precharge pfets see a different Vds from their reference. The line recovers through its 500 kohm filter.
- The precharge costs about 4 mA for the length of the run.
- At the slow, cold crossing with low-R, low-C passives the pulse is the shortest (about 69 ns with the 140 kohm timer), and the ring now grows only just before it ends; the carrier 150 ns after enable is 0.53% off, against the project's 0.5% (startup bench at ss_cold_lowrc, drawn leaves extracted). It is in doc/notes/crossings.md and signoff/pending. The desired mode's gain at the fast, hot crossing with high-R, high-C passives was 2.40 and is 2.53 with the band switches doubled (modes bench, ff_hot_highrc, drawn leaves extracted; doc/notes/crossings.md). The channel line's filter is now 100 kohm, since leakage through the old 500 kohm lifted vch by 42 mV at 85 C.

## Phase-noise row

The bias lines were the first place to look, because the estimate's slow part set the worst point. At vtune 0.4 V the channel line vch gave -107.1 dBc/Hz on its own (pnoise bench, tt, schematic, estimate). Any volt on vch moves the varactors as a volt on vtune does, and at 1 MHz the eight 100 kohm channel resistors load the line with about 12.5 kohm of their own noise, since each reaches AC ground through its channel's 11 pF. The line's 10 pF did little against that.

Every figure below is from the pnoise bench on the schematic and is an estimate. The figure is the worst of the three vtune points.

| Step | Change | pn_1mhz_dbc | Corner | Worst point and its main terms |
|---|---|---|---|---|
| before | ring as in the results above | -106.20 | tt | 0.4 V: channel line -107.1, fast -114.9 |
| attempt 1 | vch filter 10 pF to about 100 pF (four 110 um MIMs, 48,400 um2), channel precharge at two hundred times | -110.67 | tt | 0.4 V: fast -111.9, channel line -122.7 (S_v 10.7 to 1.81 nV/rtHz) |
| attempt 2 | vtail filter 10 pF to 30 pF (two 86 um MIMs, 14,800 um2), line tied to the diode node during the pulse | -112.78 | tt | 0.4 and 1.6 V: fast -114.4, tail line at 1.6 V -122.0 to -128.4 (S_v 2.20 to 0.87 nV/rtHz) |
| attempt 3 | as attempt 2, with the tail line precharged by a ten-times replica again | -112.07 | tt | 0.4 and 1.6 V: fast -113.4, slow -117.8 |
| attempt 3 | the same circuit | -117.01 | ss_hot | 1.6 V: fast -122.4, tail devices -120.5, gate line -126.1 |

Attempt 2 broke start-up at ss_cold (startup bench, schematic). The diode node had to charge the 34 pF line, so iref, the gate line and everything mirrored from them crawled, and the enable run had not started to oscillate by 150 ns (startup_ns 1000). Attempt 3 keeps the larger capacitor and drives the line from its own replica again, which works (see below). Attempt 2's noise figure stands only as a measure of the capacitor, because the noise analysis sees no difference between the two precharge schemes.

The fast part does not repeat. With the cores, tank and band bank unchanged it read -114.9, -111.9, -114.4 and -113.4 dBc/Hz in four runs at tt, and the kick linearity check (double charge against single) read 116.5%, 59.0%, 41.5% and 39.9% of the peak sensitivity. The phase difference between a kicked run and the reference wanders by tens of mrad between kicks, against a step near 7 mrad from a 20 fC kick, and the sixteen samples do not form a smooth sensitivity function. The nfet flicker terms, which take the mean of the sensitivity, carry most of that scatter. The fast part should therefore be read as about -113 +/- 2 dB until the estimate's kicks are made larger than this wander.

What is left at the worst point (0.4 and 1.6 V, tt) after attempt 3:

- the fast part, -113.4, mostly the nfet pair's flicker;
- the tail devices' own noise, -119.1 at 1.6 V, which only a larger tail area (with the mirror diode's unit changed to match) would lower;
- the sixteen coupled-node resistors, -121.6 at 0.4 V, which fall with larger resistors at the cost of slower recovery.

### Before drawing

The stretch held by 0.5 dB on the schematic (-116.49 dBc/Hz at tt in the last whole run of the first cut), and extraction adds capacitance and loss, so we cut the largest terms before the leaves were drawn. Each row is one pnoise run at tt on the schematic (estimate), the worst of its three vtune points. The fast part reads steadier than before (kick linearity 3 to 6% of the peak) because the kicks are now 50 fC with matched breakpoints (doc/notes/pnoise.md).

| Attempt | Change | pn_1mhz_dbc | Worst point and its main terms |
|---|---|---|---|
| 4 | tail and mirror unit w=1 l=0.5 to w=2 l=1, every mirror in the macro to match | -117.15 | 0.4 V: channel line -122.9, coupled-node resistors -121.9, fast -123.6; tail devices at 1.6 V -123.6 (was -119.1) |
| 5 | as 4, varactor channel resistors 100 to 250 kohm | -118.76 | 0.4 V: fast -123.4, coupled-node resistors -125.4, tail devices -125.6, channel line -126.5 |
| 6 | as 5, nfet pair l=0.15 to 0.25 at the same W/L (w=208) | -117.98 | 1.6 V: tail devices -121.4, with the tail pushing up from -654 to -814 MHz/V; the carrier at code 01, 0.9 V fell 60 MHz and the desired-mode gain at ss_hot from 2.25 to 2.18 (modes bench, schematic) |

We kept attempt 5 and dropped the longer nfets. The channel resistors are drawn as seven 0.35 um strips (246 kohm). On the extracted ring the estimate at tt is -118.47 dBc/Hz, 2.5 dB inside the stretch (pnoise bench, tt, extracted leaves, estimate), with the worst point at vtune 1.6 V: tail devices -121.4, tail line -127.3, gate line -128.5, fast part -126.4. The tail devices' noise reaches the carrier through the tail current's pushing (-822 MHz/V on vtail there), so a larger tail unit is the next lever.

## Settling after enable

settle_error_pct at ss_cold was 0.80% (startup bench, ss_cold, schematic). An enable run with the bias nodes saved (outside the project benches, ss_cold) showed that every line ended the pulse off its standing value, and each then recovers through its 500 kohm filter for microseconds:

| Line at 150 ns | Error | Cause |
|---|---|---|
| vtail | -37 mV | the replica's short pfet mirror gave too little current, and the pass switch had little overdrive at 0.9 V |
| vgn | -120 mV | the same short pfet mirror, 112 mV low on the replica alone |
| vch | -29 mV | the fifty-times divider sagged under the charging current of the eight channels |

The settled reference of that bench starts from the enable run's tank mean, so it was off too (its coupled nodes about 30 mV above their lines).

Fixes, all in ring_bias:

- the precharge pfet mirror now uses the standing mirror's w=8 l=0.5 unit at the same density (twenty copies on 400 uA, twenty for the gate replica, a hundred for the tail replica);
- the tail pass switch is w=80;
- the channel replica is the divider repeated two hundred times, with a w=200 pass switch.

| Step | settle_error_pct | Corner | startup_ns |
|---|---|---|---|
| before | 0.804 | ss_cold | 81 |
| precharge fixes with attempt 1 | 0.101 | ss_cold | 86 |
| attempt 3 | 0.296 | ss_cold | 75 |
| attempt 3 | 0.022 | tt | 55 |

All from the startup bench on the schematic, with no mismatch samples. The gate line is still about 90 mV low at 150 ns at ss_cold (scratch enable run with attempt 1, ss_cold), because its pfet pass switch and the core bypass switches have little overdrive at -40 C. It moves the carrier little (its pushing is under 12 MHz/V below vtune 0.5 V), but it lowers the amplitude at 150 ns by about 5%.

With attempt 3 in place the other rows at tt still hold (schematic, one run each at tt):

| Bench | Figures |
|---|---|
| tuning | cover_mhz 130.2, code tuning 13.64 to 16.32%, lowest swing 1.487 Vpp |
| modes | mode_margin 0.262, ad_min 2.585 |
| system | f_carrier_mhz 2498.0, idd_ma 12.86, divide_count 16, count_error 0 |

The system run was made with attempt 2, which has the same standing circuit as attempt 3 and differs only in how the tail line is precharged. The reenable and headroom benches have not been run since these changes.

## Settled start against a long enable run

The ring benches start from the tank's oscillating mean, with every coupled node at its line. We checked that start once against one enable run long enough for the varactor channels to settle (246 kohm and about 12 pF, five time constants in 15 us), at ss_hot, code 00, vtune 1.6 V, where the channels sit furthest from their quiet level. `make settle-check` runs both parts in one deck (benches/settle_check.sp, through benches/long.toml), about two hours on one core.

| Run | Max step | Carrier (MHz) |
|---|---|---|
| tuning bench, settled start | 5 ps | 2573.2 |
| settled start as in the tuning bench | 20 ps | 2553.7 |
| enable run, carrier 15 us after en | 20 ps | 2557.5 |

The settled start is 0.15% below the long run at the same step, inside the 0.5% that settle_error allows after 150 ns. The 20 ps step, which the long run needs to finish in two hours, alone lowers the carrier by 0.76%, so the two runs were compared at the same step. These three runs were made on a copy of the design before the leaves were drawn (schematic leaves, 250 kohm channel resistors of the generic poly model, base MIM 1.07 pF), as single `signoff sim` runs at ss_hot. The combined deck was checked on a 160 ns version only, and has not been run in full on the drawn ring.
