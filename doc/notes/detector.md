# Peak detector

The detector reads slab 0's two ends through 100 fF MIM capacitors into the gates of two nfet source followers (w=8 l=0.15) that share one source node, det_out. The followers conduct only near the crests of their own half of the swing, so det_out holds the peak of the full-wave signal on the tester's 5 pF and an on-chip 1 pF MIM, discharged by a tail of four vbn unit sinks.

The coupling lets us pick the gate bias freely instead of taking the tank's common mode of about 1.1 V, which leaves nfet followers without a sink at ss_cold. Both gates are biased through 40 kohm poly resistors from vb, the gate-drain node of a diode-connected replica of one follower. The replica carries the follower's current density from a pfet mirror and sits on a 20 kohm poly resistor, so at zero signal det_out equals that resistor's drop (about 0.36 V at tt) whatever the threshold and body effect. With signal, det_out rises above this level by about 0.17 V for every volt of differential peak-to-peak swing.

Every current is a mirror of vbn through repeated w=2 l=1 units, the unit of the mirror diode in tail_mirror. When test_en is low a pass device disconnects vbn, and clamps pull the local gate line and vb to vss and the pfet mirror gate to vdd, so the detector draws only leakage.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| vbn | input | mirror diode gate line for w=2 l=1 unit sinks |
| test_en | input | CMOS, high enables the detector |
| inp, inn | input | slab 0 ends |
| det_out | output | peak level into 5 pF and 1 Mohm |

detector_dummy repeats the input network on slabs 1 to 3: the same MIMs, the same bias resistors (returned to vss) and a follower-sized nfet on each coupled gate. We compared the input admittance at 2.5 GHz by a small-signal run outside the project benches, at tt on the schematic. Each input looks like 12.3 fF in parallel with 49.6 kohm when enabled, 11.0 fF and 47.9 kohm when disabled, and the dummy matches the disabled detector to 0.01 fF. The 1.3 fF that enabling adds on slab 0 is 0.03% of the node's 4.2 pF.

## Bench

benches/detector.sp drives each slab end as the tank does: a parallel 165 ohm, 4.2 pF and the inductance that resonates them at 2.5 GHz, returned to 1.1 V and fed by an antiphase sine current. The amplitude steps upward on zero crossings through 0.6, 0.8 and so on to 2.0 Vpp differential. The first step lasts 200 ns to let the bias settle from test_en, and every later step lasts 80 ns. det_out is averaged over the last 4 ns of each step. vbn comes from 20 copies of the w=2 l=1 unit at 200 uA, as the diode in tail_mirror. The bench also prints how far det_out still moved between 20 ns and the end of a step (det_drift_mv), the enabled supply current and the current with test_en low. scripts/linefit.py reads the `point:` lines from run.log.

## Results

Schematic, detector bench (`signoff sim signoff/belcross.toml detector --corner CORNER`). The tt row is with the w=2 l=1 sinks. The other corners were run with the earlier w=1 l=0.5 sinks and have not been rerun.

| Corner | Sinks | det_error_pct | Slope (V/Vpp) | det_out at 0.6 and 2.0 Vpp (V) | det_drift_mv | det_idd_ma | Current with test_en low |
|---|---|---|---|---|---|---|---|
| tt | w=2 l=1 | 0.93 | 0.171 | 0.459, 0.697 | 0.04 | 0.079 | 38 pA |
| tt | w=1 l=0.5 | 1.09 | 0.172 | 0.377, 0.617 | 0.19 | 0.060 | 38 pA |
| ss_cold | w=1 l=0.5 | 1.09 | 0.176 | 0.329, 0.574 | 0.35 | 0.049 | 27 pA |
| ss_hot | w=1 l=0.5 | 1.25 | 0.169 | 0.381, 0.617 | 0.42 | 0.056 | 0.21 nA |
| ff_cold | w=1 l=0.5 | 0.84 | 0.185 | 0.362, 0.620 | 0.02 | 0.064 | 47 pA |

By unit count the detector draws 0.080 mA: two reference units, the pfet copy of their current into the replica, and four tail units. With the w=2 l=1 units it draws 0.079 mA at tt (1.4% under), against 0.060 mA before. The units now carry close to their 10 uA, so the replica and the followers run at about 20 uA instead of 15 uA and det_out sits about 80 mV higher. That gives the tail sinks more Vds.

The residue is a smooth bow, with the slope rising with amplitude. A follower that conducts only at the crest loses a little less of the peak as the swing grows.

## Design failures

- The first amplitude read 0.07 V against a settled 0.31 V. vb had 1 pF of decoupling, and the 15 uA pfet source needed about 50 ns to charge it after test_en. We cut the capacitor to 250 fF, since the two gates' currents into vb cancel and it only has to filter, and lengthened the first step.
- At ss_cold det_out still rose by 17 mV over the last 20 ns of a 120 ns first step. The first step now ends at 200 ns, and det_drift_mv shows the settling at every corner.
- With a 15 kohm replica resistor the zero-signal output at ss_cold extrapolated to about 0.16 V, which left the tail sinks close to triode. A 20 kohm resistor raises it to about 0.3 V nominal.
- An avg measure whose window runs past the end of the transient returns 0 and no error. The bench checks every window against the simulated time before it measures, and quits with an error when a window is missing.
- In this bench (diode w=20 l=0.5 at 200 uA) a w=1 l=0.5 unit sank 7.0 uA at 0.3 V and 7.8 uA at 1.0 V at tt, not 10 uA. That is why the detector drew 0.060 mA, not the 0.08 mA its unit count suggests. The sinks and the bench's diode now share the w=2 l=1 unit, and the detector draws 0.079 mA, well inside the 0.3 mA budget.
