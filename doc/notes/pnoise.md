# Phase-noise estimate

## Single-node kicks read a slow common-mode drift
The first estimate kicked a0, the tail node and the band-switch node one at a time. The
sensitivities grew with the kick's index (0.06 to 0.8 ps/fC over sixteen kicks on the
switch node) and a double charge changed a0's by 19% of its peak. Each single-node kick
moves the tank's common mode or, on the switch node, charges a node whose dc time
constant (20 kohm with the bank unit, near 10 ns) is longer than a fifth of the 8 ns kick
spacing. Those offsets keep the frequency off long after the read-out, as the review's
DR17 warned.

We now kick core 0's port differentially (equal and opposite charges into a0 and b3), so
the common mode does not move. A source at one end takes half the port's sensitivity. The
band switch is referred to the port through its series capacitors, and each tail's own
noise is a slow term with a quarter of the tail line's pushing.

## The noise analysis found no data
`.save` lines in a deck also restrict what `.noise` keeps, and the analysis then stops
with "no data saved". The decks now run .noise first and set `save` in `.control` before
each transient.

## The kicked runs wandered apart between kicks
With 20 fC kicks and a 10 ps maximum step, four runs at tt on unchanged cores gave a fast
part of -114.9, -111.9, -114.4 and -113.4 dBc/Hz, and the double-charge check read 40 to
116% of the peak sensitivity. Between kicks the phase difference from the reference
wandered by tens of mrad against a 7 mrad step. The kick source's breakpoints made the
kicked run step differently from the reference, and each difference in step left its own
phase error.

We now find the kick times in a first run, give the reference the same kick source with
no charge so that both runs meet the same breakpoints, cap the step in those runs,
and kick with 50 fC. A symmetric ring's port sensitivity changes sign over half a period,
so the part that does not (the drift of the slow nodes between kicks, which the slow terms
already carry) is removed and printed. The bench fails if the double-charge check or that
removed part exceeds 25% of the peak. On the ring as it stood at 06:55 (pnoise, tt,
schematic, estimate) the check read 8.0%, the removed part 6.8%, the fast part -122.8 and
the whole estimate -116.6 dBc/Hz.

In the first whole run with these changes, ff_cold failed that check (double charge 28%,
removed part 27% of the peak) with the step capped at 4 ps, so the phase-noise row went
unmeasured there. With a 2 ps cap the same corner read 4.3% and 2.3%, and -112.9 dBc/Hz
(pnoise, ff_cold, schematic, estimate, run alone). The kicked runs now use 2 ps.
