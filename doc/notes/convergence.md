# Carrier convergence

Every carrier that a row judges is read from the zero crossings of a transient, so its
error follows ngspice's maximum time step. With the trapezoidal rule the error falls
roughly as the square of the step and reads the carrier low. We ran the carrier at tt,
code 01, Vtune 0.9 V at 10, 5, 2.5 and 1.25 ps, on the loaded ring alone and on the whole
macro, and took as converged the step whose reading lies within 0.05% of the 2.5 ps
reading. Every figure here comes from the extracted ring leaves with the rest of the macro
on the schematic, before the carrier path was drawn.

## Loaded ring

The ring with its loads (benches/loaded_ring.inc) from the settled start, as the tuning,
start-up and model benches run it. Carrier in each 10 ns window from the start, in MHz
(scratch command bench build/scratch/conv_ring.py, one `signoff sim` at tt for each step):

| Window (ns) | 10 ps | 5 ps | 2.5 ps | 1.25 ps |
|---|---|---|---|---|
| 10 to 20 | 2508.340 | 2512.628 | 2513.742 | 2514.083 |
| 20 to 30 | 2504.553 | 2508.971 | 2510.075 | 2510.467 |
| 30 to 40 | 2503.383 | 2507.896 | 2508.992 | 2509.427 |
| 40 to 50 | 2502.941 | 2507.544 | 2508.639 | 2509.110 |
| 100 to 110 | 2501.917 | 2506.989 | 2508.113 | 2508.775 |

- At 40 ns the 5 ps reading is 1.10 MHz (0.044%) under the 2.5 ps one, and the 2.5 ps
  reading 0.47 MHz (0.019%) under the 1.25 ps one. 5 ps is the converged step for the
  ring benches. The error grows as the square of the carrier, so at the top of the band
  plan (about 2.9 GHz) the same step would read about 0.06% low.
- From 10 ns to 40 ns the carrier falls by 0.19% as the swing and the coupled nodes settle,
  and after 40 ns it drifts down by 0.003% every 10 ns at 5 ps, as the channel line vch
  settles (1.49233 V at 20 ns, 1.49189 V at 110 ns).

## Whole macro

The system bench (benches/system.sp: the whole macro with the counter, settled start, the
carrier read over 600 cycles of clk_p less clk_n from 100 ns), with only the main run's
maximum step changed (scratch copies, one `signoff sim` at tt each, at ngspice's default
Newton tolerance, reltol 1e-3):

| Step | Carrier (MHz) | 40 to 80 ns | 360 to 400 ns | Run (min) |
|---|---|---|---|---|
| 10 ps | 2500.55 | 2504.00 | 2496.80 | 2.2 |
| 5 ps | 2501.87 | 2507.21 | 2496.47 | 3.7 |
| 2.5 ps | 2509.05 | 2510.35 | 2507.85 | 6.6 |
| 1.25 ps | 2510.25 | 2510.94 | 2509.64 | 12.7 |

Run times are wall times on a machine that ran three to six other simulations at the time.

The whole macro did not converge like the ring alone. At 10 and 5 ps its carrier drifted
down by 0.9 and 1.35 MHz every 40 ns, against 0.3 MHz at 2.5 ps and 0.16 MHz at 1.25 ps,
and the 5 ps reading lay 0.29% under the 2.5 ps one. Scratch copies of the deck at 5 ps,
each with one part removed or changed, found the cause:

- Removing the counter and its bridges, the tester's clock and controls, the divider kick,
  the second divider, the converter and the TSPC stages, or the detector (test_en low)
  left the drift within 0.3 MHz every 40 ns.
- Holding the time points and tightening only the Newton tolerance moved the carrier from
  2502.06 to 2508.54 and 2509.38 MHz, and the drift from 1.26 to 0.21 and 0.11 MHz every
  40 ns, at reltol 1e-3, 1e-4 and 1e-5 (test_en low).
- Each point's Newton residue collects as charge on the varactor channels, which sit
  behind 246 kohm on about 11 pF. At reltol 1e-3 the channel's mean rose by 27 mV over
  360 ns, at 1e-5 by 3.6 mV, and the carrier follows at about -0.4 MHz a mV. A finer step
  only shrank the residue, which is why 2.5 ps looked converged.
- Driving the band pins without their 100 ohm made most of the difference to the ring
  bench, which drives them directly; with the Newton tolerance tight it made none.
- At reltol 1e-5 the drift no longer depends on the step (0.112 MHz every 40 ns at 5 ps,
  0.114 at 2.5 ps), so what is left is the real settling of the channel line vch, which
  falls by about 0.2 mV every 40 ns.

The system bench now runs at reltol 1e-5, with xtrtol set so that the counter's code
models do not force trtol to 1, and with a 5 ps step. At tt (system bench, test_en high):

| Step, reltol 1e-5 | Carrier (MHz) | Run (min) |
|---|---|---|
| 5 ps | 2509.39 | 8.0 |
| 2.5 ps | 2510.36 | 13.0 |
| 1.25 ps | 2510.64 | 20.3 |

These runs shared the machine with CI and three other simulations, about 13 processes on
8 cores. The 5 ps reading lies 0.039% under the 2.5 ps one, and the 2.5 ps one 0.010% under
1.25 ps, and the carrier drifts by 0.11 MHz every 40 ns at each step. carrier_typical reads about 11 MHz higher than at the old 20 ps step (2498.1 MHz
in the CI run of b08f72f), and its margin to 2550 MHz falls from 52 to about 41 MHz.

The ring benches carry the same residue, smaller because they drive the band pins directly
and read their carrier early: the loaded ring alone read 2507.40 MHz in its 40 to 50 ns
window at reltol 1e-3 and 2507.72 MHz at 1e-4 (5 ps), 0.013% apart, and they keep the
default tolerance.

## Steps and windows of the benches

| Bench | Carrier read | Step before | Step now | Settle before the read | One run at tt in CI, before and now |
|---|---|---|---|---|---|
| system | 600 cycles from 100 ns | 20 ps | 5 ps, reltol 1e-5 | 100 ns from the settled start | 1.9 and 3.9 min |
| tuning | 10 cycles from 33 ns | 5 ps | 5 ps | a 30 ns tank-mean run, then 33 ns | 2.9 and 3.0 min |
| startup | 10 ns at 150 ns after en, and the settled reference's last 10 ns | 20 ps | 5 ps (nominal run only) | the enable run itself; 40 ns for the reference | 3.3 and 2.8 min |
| model | 6 ns from 20 ns at each point | 10 ps | 5 ps | 20 ns | 13.8 and 18.8 min |

The times are those of the CI runs of commits b08f72f and dd1cd1c on a clean clone (README,
Run times). The start-up bench's noise kick went from 20 to 40 ps samples at the same time,
which more than paid for its finer step (doc/notes/startup.md). The model's 48 ring points
took about 4.3 minutes at 10 ps and 6.6 minutes at 5 ps, in one run each at tt while
other simulations shared the machine.

- The start-up bench's mismatch samples read no carrier, so they keep the 20 ps step.
- The model's points settle 20 ns, which reads 0.06% above the 40 ns window at tt. The
  model's rows compare the law with those same points, so the settle sets only how close
  the law lies to the settled ring; we kept it.

## Varactor pumping in long runs

In ngspice the pfet_01v8 varactor (136 fingers of w=5, l=0.35) pumps a DC current into
its terminals under a 2.5 GHz swing on its channel, although its own DC currents
(junction, gate) are at the picoampere level. Two linear capacitors in its place pump
nothing. With 0.55 V of swing the pumped current depends on the step, and gear
integration gives about the same (scratch runs of the kit's device model alone, made
outside the project's benches, decks not kept):

| Maximum step | Pumped current |
|---|---|
| 8 ps | 66 nA |
| 4 ps | 46 nA |
| 1 ps | 450 nA |
| 0.5 ps | 2 uA |

Through the channels' 246 kohm and vch's 100 kohm this walks the bias lines by tens of
millivolts over microseconds. The carrier at the end of a free run several microseconds
long is therefore not a settled value, and a check of the settled reference against a
long enable run has to allow for it.
