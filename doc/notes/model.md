# Real-number model

model/belcross_model.sv is a SystemVerilog model of the whole macro for PLL and
test-program simulation. It contains fcount itself, so the test-mode count is the
controller's own. Its parameters come from the model bench (scripts/model.py), which
fits them at each corner on the ring as the benches simulate it: schematic blocks with
the four drawn leaves extracted.

## Equations

| Output | Law |
|---|---|
| carrier | f = 1 / (2 pi sqrt(L C)), L = 1.92 nH, C = c_min + c_span / (1 + exp((Vtune - v_mid) / v_width)) for each band code |
| swing_vpp | swing_at_0 + swing_slope Vtune for each band code (core port, differential) |
| lock | div_clk starts start_ns after en; the carrier error decays exponentially from start_error at start_ns to 0.5% at lock_ns; locked rises at lock_ns |
| jitter | each carrier period adds a Gaussian timing step of variance jitter_c / f, jitter_c = L(df) df^2 / f0^2 with L the phase-noise estimate at 1 MHz as a ratio |
| div_clk | the carrier over 16, one toggle every eight carrier periods |
| det_out | det_offset_v + det_slope swing_vpp while test_en is high, 0 otherwise |
| count, done, flags | fcount on the model's div_clk |

The capacitance law is a logistic in Vtune because the pfet varactor's C-V transition,
averaged over the channel's swing, is a smoothed step. It follows the steep low end (over
400 MHz/V near 0.4 V) and the flat top (under 30 MHz/V above 1.4 V) with four
parameters a code. Only capacitance is fitted: L stays at the tank's 1.92 nH, so c_min
and c_span read as the ring's effective capacitance a core sees. The law's sign is fixed:
the capacitance falls as Vtune rises, so the carrier rises with Vtune at every code.

Parameters are read at time zero from `+model_params=FILE`, one `name value` pair a line
(c_min_f_0 to _3, c_span_f_*, v_mid_*, v_width_*, swing_at_0_*, swing_slope_*, start_ns,
lock_ns, start_error, jitter_c, det_offset_v, det_slope, seed). An unknown name or an
unreadable line stops the simulation. Without the file the model runs on the plan's tank
(about 2.5 GHz at code 01, 0.9 V), which the controller's testbench uses.

## Model bench

The bench runs at every corner:

- the ring at every band code at Vtune 0.2, 0.48, 0.76, 1.04, 1.32 and 1.6 V for the fit
  and at 0.27, 0.34, 0.62, 0.9, 1.18 and 1.46 V for the check, each from the settled
  start, carrier read from 20 to 26 ns at a 10 ps maximum step;
- the fit, then the model in Icarus at the check points, printing freq_error_pct at each
  (div_clk over 64 periods, times 16);
- one enable run at code 01, 0.9 V, from the quiet ring with the seeded noise kick, for
  start_ns, lock_ns and start_error;
- the detector bench's deck for the detector line;
- the phase-noise estimate with the estimator's own functions, at 8 kick phases instead of
  the pnoise bench's 16, for jitter_c (at tt, -118.18 dBc/Hz against the pnoise bench's
  -118.47 in the CI run of e599dab; one `signoff sim` run of the model bench; both on
  the extracted ring, estimates);
- the production window (128 ref_clk cycles) at every code at 0.9 V, printing count_error
  against the model's carrier.

A law that misses its own ring (a fit residual or a check error over 1%) is not used
further. The bench then prints freq_error_pct and stops, so model_count reads as not run
and fails.

The 10 ps step reads the carrier low by a fixed share. At tt, code 01, 0.9 V the settled
start gave 2510.85, 2515.23 and 2516.48 MHz at 10, 5 and 2.5 ps (scratch runs on the
extracted ring of the CI run of 1a8abf1), so the model sits about 0.24% under the
converged carrier. Fit and check points share the step, so the agreement is not affected.

The enable run's carrier is steady after about 110 ns but sits above the settled start.
At tt it held 2528.6 MHz from 110 to 170 ns, 0.46% above the converged settled start
(one `signoff sim` run of the model bench at tt, extracted ring, before the band-switch
and settling changes),
because the varactor channels still carry the tank's common-mode step behind their
246 kohm resistors (the same cause as the settling crossing in doc/notes/crossings.md).
The model therefore locks to its own last value in the enable run, and prints the offset
from the settled point.

## Planted fault

The first choice of fault was a varactor bias on the wrong rail. Scratch runs of the
fit and check (6 and 6 points a code, the bench's own fit) on edited copies of the
extracted ring of the CI run of 1a8abf1 showed that the refitted law follows every such
slip, because each only shifts, splits or flattens the C-V step:

| Slip in varactor_pair | Curve | Worst check error (%) |
|---|---|---|
| none | | 0.09 at tt |
| both channel bias strings on vdd | step 0.5 V higher | 0.22 at tt, 0.19 at ss_hot |
| one string on vdd | two steps 0.45 V apart | 0.05 at tt, 0.04 at ss_hot |
| well on vtune | step near 1.3 V, narrow | 0.07 at tt |
| well on vss | nearly flat | 0.03 at tt, ss_cold, ss_hot, ff_cold |
| vtune and vch exchanged at the leaf | falls 2.8% toward the top | 0.98 at tt |
| well on the channel | rises, then falls 2% above 1.2 V | 0.85 at tt, 1.35 at ss_cold, 0.88 at ff_cold, 0.85 at ss_hot |

We planted the last one (tests/faults/varactor_well_on_channel.patch, in the schematic and
the layout script alike). A designer who ties the well to source and drain, as for an
ordinary pfet, turns the inversion-mode varactor into a plain MOS capacitor. Its gate
then accumulates once Vtune nears the channel's bias, so the carrier bends back near the
top of the range, which no law with the varactor's sign can follow. It misses by 1.35%
at ss_cold in the scratch runs (1.23% in CI, with the band switches doubled), and its fit
residual exceeds 1% at every corner, so the bench stops after the check there.

## Results

In the CI run of b08f72f (model bench at every corner, extracted ring) the worst check
error was 0.080% at tt, 0.127% at ss_cold, 0.062% at ss_hot and 0.103% at ff_cold, and
the production-window counts lay within -0.70 to +0.46 of the model's frequency. The
fitted parameters of every corner are in the datasheet. In the same run the planted fault
stopped the bench after its check at every corner, with check errors of 0.83 to 1.23%
(1.23% at ss_cold, which fails the row) and fit residuals of 1.13 to 2.16%.

## Failures met

- The first enable run read the carrier still 0.70% off the settled point at 170 ns at tt
  (one `signoff sim` run, extracted ring), and the bench stopped. Part of it is the
  10 ps step of the points (0.24% low), the rest the channels' slow tail. Lock is now
  taken against the enable run's own last carrier, with the offset printed.
- Icarus matched every parameter name to the first branch of a `case` on a string, so
  every value went into inductance_h. The reader now uses an if chain.
- The reader took the band code from a name's last character unchecked (c_min_f_7 was
  dropped and c_min_f_x overwrote code 0) and accepted a short or long last line. It now
  needs _0 to _3 and reads line by line with $fgets, refusing anything but a name and a
  value. tests/test_model.py keeps both cases.
- fit_law let a NaN frequency through to lstsq, which raised outside InputError. It now
  refuses any frequency that is not finite and positive.
- The detector's points were read from the log's text as if it were a path. They are now
  read from detector.log in the run folder.
