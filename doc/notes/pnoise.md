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
