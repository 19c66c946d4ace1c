# Start-up bench and recogniser

## A .ic across the slabs seeds inductor current, not 10 mV
The first seeded runs set the parasitic pattern with `.ic` on the slab ends. Without `uic`,
ngspice solves the operating point with those nodes forced, and each slab is a dc short
between its ends, so 20 mV across a slab set 10 mA in its inductors. That is a seed of
about 0.2 V once it rings, twenty times the 10 mV asked for. We now leave the operating
point alone and inject a 20 ps charge impulse at each slab end, sized for 10 mV on the
node's capacitance from the frequency plan (6.2 pF at code 11 low end, 3.1 pF at code 00
high end). The inductor currents then start at their operating-point values.

## The first settled reference was not settled
The carrier error at 150 ns needs the settled carrier. Our first reference run held the
ring's bias-resistor bypass (pulse_b) low from a bench source. That also kept the
precharge replicas running, which drive the bias lines to slightly different levels, and
the reference run swung 0.27 V a node against 0.32 V in the enable run. The error read
0.56% against a reference that was itself off.

We now start the reference from the state that the resistors reach in the end: the eight
slab ends are held at the oscillating tank mean for the first 10 ps
(`benches/settled_start.inc`), with en high in the operating point. Every MIM-coupled
node then starts charged as in the settled oscillation and sits at its bias line once the
swing has grown. The tank mean comes from the last 40 ns of the enable run. The same start
serves the system and phase-noise benches.

A 1.2 us enable run at tt (code 11, Vtune 0.2 V, kick on; outside CI, on the ring as it
stood at 04:54) read 2118.5 MHz at 155 ns, 2125.5 MHz at 500 ns and 2122.4 MHz at 1.19 us,
so that ring was within 0.2% of its final carrier at 150 ns. Its varactor channel line
(vch) was still rising from 1.07 V at 100 ns to 1.36 V at 1.2 us, while the channel nodes
themselves, on the bypass and then behind their resistors, stayed near 1.35 V.

## A quiet ring passed the recogniser
The recogniser compared each window's core swing with the final window's. A ring that
never started had a final swing of a few microvolts, so every window passed. A core port
amplitude of at least 0.1 V is now needed before a window counts, and the test
`test_quiet_ring_never_passes` keeps it.

## A run that never settles fails the row
A run that does not hold the desired mode at its end now scores 1000 ns, so startup_ns
fails whenever any of the four runs ends in the wrong mode. It used to score its own
length, which let a 120 ns failure plus a 20 ns seeded run pass the 150 ns row.

## The settled reference took the enable run's error with it
The settled reference started from the tank level of the enable run's last 40 ns. At the
slow cold corner that run's gate line was still about 90 mV low at 150 ns, so its tank
level was too, and the reference carried part of the same error: settle_error_pct read
0.296% there. The reference run is now repeated once from its own tank level (0.850 V
from the enable run, 0.867 V from the first reference run), which read 0.006% (startup,
ss_cold, schematic, no mismatch samples).

## Run lengths for the CI budget
The whole CI run took 270 core-minutes with 120 ns seeded runs and a 170 ns enable run on
every mismatch sample (CI run of commit 6f78306), against about 200 for the project. The
start-up bench was 165 of them. The seeded starts took 3 to 11 ns in every run there, so
the seeded runs are now 80 ns, which still reads a start of up to 76 ns. A mismatch sample
reads no settling figure, so its enable run stops at 120 ns, which reads a start of up to
116 ns; the nominal run keeps 170 ns for the settling check. A start later than a run can
read scores as never settled and fails the row, so the shorter runs can only fail more.
One run at ss_cold with two samples (`signoff sim signoff/belcross.toml startup --corner
ss_cold --samples 2`, drawn leaves extracted) read the same nominal figures as CI (enable 74 ns, seeded 7, 3 and
3 ns) and took 345 s for the nominal run and 250 s for each sample.

## The noise kick set the time step
The seeded noise kick changed value every 10 ps, and each change is a breakpoint, so every
start-up run stepped at 10 ps or less against its 20 ps limit and took about 0.75 s a
nanosecond of ring. The kick now changes every 20 ps, with its sigma scaled from .noise by
sqrt(2.5e10) instead of sqrt(5e10), so its density is unchanged and it stays white to
25 GHz, far past the carrier. One run at each corner below (`signoff sim`, startup,
--samples 0, drawn leaves extracted; the 10 ps figures are from the CI run of e599dab and
from the crossing survey):

| Corner | Kick step | startup_ns | settle_error_pct | Nominal run (min) |
|---|---|---|---|---|
| tt | 10 ps | 59 | 0.087 | 6.1 |
| tt | 20 ps | 60 | 0.016 | 2.8 |
| ss_cold | 10 ps | 81 | 0.026 | |
| ss_cold | 20 ps | 81 | 0.229 | |
| ss_cold_lowrc | 10 ps | 79 | 0.736 | |
| ss_cold_lowrc | 20 ps | 79 | 0.709 | |

The start times are unchanged. The settling figure moves by up to 0.2 points with the
kick's realisation, since it depends on how far the ring has grown when the enable pulse
ends, so we read it as good to about 0.2% and keep the 0.5% row as it is.

## Carrier step and a coarser kick
The settling figure compares two carriers, so both are now read at 5 ps, the step at
which the loaded ring's carrier lies within 0.05% of a 2.5 ps run's
(doc/notes/convergence.md). Only the nominal run's enable run and its settled reference take the
fine step; a mismatch sample reads no carrier and keeps 20 ps. To pay for it the noise
kick now changes every 40 ps instead of 20 ps, with its sigma scaled by sqrt(1.25e10),
so its density is unchanged and it stays white to 12.5 GHz, five times the carrier.
The model bench's enable run takes the same kick. One nominal run at tt for each
(`signoff sim`, startup, --samples 0, scratch copies of the deck, carrier path on the
schematic, wall times while other simulations ran):

| Carrier step | Kick step | startup_ns | carrier at 150 ns (MHz) | settled (MHz) | settle_error_pct | Run (min) |
|---|---|---|---|---|---|---|
| 20 ps | 20 ps | 61 | 2136.1 | 2138.4 | 0.110 | 3.4 |
| 5 ps | 20 ps | 61 | 2138.0 | 2140.1 | 0.099 | 3.6 |
| 5 ps | 40 ps | 63 | 2137.2 | 2140.0 | 0.132 | 2.6 |

The carriers rose by about 0.09% with the finer step, as the convergence runs predict.
The start moved by 2 ns and the settling figure by 0.03 points with the kick's new
realisation, inside the 0.2 points we already read it to.

## The nominal setting settles slower than the row's setting
settle_error is judged at code 11, vtune 0.2 V. At the nominal setting (code 01, vtune
0.9 V) the model bench's enable run holds a carrier up to 0.62% above the settled start at
ss_cold from about 110 ns on (CI run of dd1cd1c, extracted ring), over the project's
0.5%. A scratch run of the whole macro at tt (extracted ring and carrier path, iref
200 uA, vtune from 1 kohm, 50 fF on clk_p and clk_n, 5 pF and 1 Mohm on det_out, deck not
kept) read 0.43% against the same macro with vch, vgn, vtail and the eight varactor
channels held at their generators' DC values.

- Cause: the varactor channels still carry the tank's common-mode step behind their
  246 kohm resistors when the pulse ends (doc/notes/model.md).
- Fix: none tried yet. The planned repair is a precharge that ends on the ring's
  amplitude (review row DR27), in the bias and precharge stage, which also adds a row at
  the nominal setting. Until then the datasheet gives the miss under Not done yet.

## en raised with the supply
With en tied high, or its driver following the supply, the pulse timer runs while vdd is
still low and the bias lines are not precharged to their values. In a scratch power-up
run at ss_cold (code 11, vtune 0.2 V, a 500 ns supply ramp, deck not kept, view not
recorded) the ring started near 1.3 V of supply, and 1.1 us after vdd reached 1.71 V it
still ran 4.4% above a start from en, with vch creeping up by about 10 mV a microsecond
from 1.22 V and vgn near 1.42 V and falling.

- Cause: the RC pulse timer is not held while the supply is out of range.
- Fix: for now en must rise after vdd is within 1.71 to 1.89 V (datasheet, Ports and
  Operation), as every start-up bench does. Holding the timer until the supply and iref
  are present, with a power-up bench, is review row DR31, in the bias and precharge stage.
