# Drawn ring

The active ring is drawn as four leaves: core_pair, varactor_pair, band_bank and tail_mirror. Each is one Magic Tcl script under layout/ that places the kit's device generators and wires them, and `make layout` turns every script into build/layout/LEAF.gds and its simulation netlist. The tank, dampers, corner star, ring_bias, detector, clock path and logic stay schematic. Each leaf's floor plan, wiring and checks are in its own note (layout_core_pair.md, layout_varactor_pair.md, layout_band_bank.md, layout_tail_mirror.md).

| Leaf | Size (um) | Area (um2) | Fingers extracted | Devices merged | Wiring (fF) |
|---|---|---|---|---|---|
| core_pair | 64.0 x 58.6 | 3,748 | 446 | 30 | 997 |
| varactor_pair | 123.0 x 104.2 | 12,817 | 308 | 32 | 1,546 |
| band_bank | 50.0 x 98.4 | 4,920 | 63 | 17 | 348 |
| tail_mirror | 130.0 x 138.4 | 17,998 | 45 | 25 | 1,274 |

Sizes, areas and wiring capacitance are the figures of `signoff run signoff/ring.toml`; finger and device counts are those of the netlists that `make layout` writes. The ring holds four of each of the first three leaves and one tail_mirror, which is 3,313 fingers as Magic writes them and 341 devices merged.

![core_pair](../img/layout_core_pair.png)
![varactor_pair](../img/layout_varactor_pair.png)
![band_bank](../img/layout_band_bank.png)
![tail_mirror](../img/layout_tail_mirror.png)

The pictures are made by layout/picture.py from the GDS files.

## Carrier path

The five leaves of the carrier path are drawn in the same way: cml_buffer, cml_divider_first, cml_divider_second, cml_to_cmos and tspc_divider, whose two instances share one leaf. The CML leaves take their shared procedures from layout/cml.tcl and the CMOS ones from layout/cmos.tcl, and every script takes the basic ones from layout/leaf.tcl. Each leaf's floor plan, matching and checks are in its own note (layout_cml_buffer.md, layout_cml_divider.md, layout_cml_to_cmos.md, layout_tspc_divider.md).

| Leaf | Size (um) | Area (um2) | Fingers extracted | Devices merged | Wiring (fF) |
|---|---|---|---|---|---|
| cml_buffer | 184.7 x 57.3 | 10,578 | 178 | 13 | 420 |
| cml_divider_first | 197.6 x 60.1 | 11,884 | 200 | 24 | 356 |
| cml_divider_second | 133.1 x 63.6 | 8,472 | 150 | 23 | 281 |
| cml_to_cmos | 44.0 x 13.4 | 590 | 65 | 20 | 98 |
| tspc_divider | 8.0 x 11.2 | 90 | 13 | 13 | 21 |

Areas and wiring capacitance are figures of `signoff run signoff/clock.toml` (SIGNOFF PASS, run on commit f962b18); finger and device counts are those of the netlists that `make layout` writes. The CML leaves are long and flat because each tail's units stand in one row, the master's and slave's interleaved. The differential nets that must match are mirrored about each leaf's axis and agree within 0.09 fF after extraction (clkp and clkn, mp and mn, outp and outn in the dividers, inp and inn and the outputs in the buffer and the converter), as each leaf's note lists.

signoff/clock.toml checks the five leaves (DRC, LVS, extraction) and holds one row on the carrier path alone: the prescaler bench, 0.3 Vpp loop EMF at 2.0 to 3.0 GHz through the buffer, both dividers, the converter and both TSPC stages, which must divide by exactly 16 with div_clk above 90% and below 10% of vdd. The first divider enters that row from signoff's own extraction, finger by finger, since signoff refuses a merged netlist that does not match its schematic and a layout fault would then never reach the simulation. The divider_clock_crossed fault joins the first divider's slave clock trees to the opposite clock links in its drawing, so the slave tracks with the master; LVS fails on it, and the row reads 5 carrier cycles a div_clk period at tt instead of 16.

| cml_buffer | cml_divider_first | cml_divider_second | cml_to_cmos | tspc_divider |
|---|---|---|---|---|
| ![cml_buffer](../img/layout_cml_buffer.png) | ![cml_divider_first](../img/layout_cml_divider_first.png) | ![cml_divider_second](../img/layout_cml_divider_second.png) | ![cml_to_cmos](../img/layout_cml_to_cmos.png) | ![tspc_divider](../img/layout_tspc_divider.png) |

## Simulation netlist

Magic writes one device a finger, which would take the ring from about 170 devices to over 3,000 and the start-up and noise benches past their run limits. layout/extract.tcl extracts each leaf flat with coupling capacitance, one device a finger, and layout/merge.py merges the fingers of one model and size on the same nets into one line with m and mult set to the count, as the schematics write repeated kit devices. The result is the leaf's `extracted` netlist in both configurations. signoff matches it against the schematic and against its own Magic extraction on every run.

Magic books a net's whole junction area on one finger, so the merged line takes the group's total area and perimeter shared evenly over its fingers. Where source and drain are one net, as in a varactor, Magic books the net on one source and each finger's drain as well. merge.py then counts only the larger side, which gives the 203 um2 of drawn p+ diffusion on each varactor channel. `ext2spice merge aggressive`, tried first, multiplied the whole net's area by the finger count and gave a varactor of 7.5 pF that did not tune.

## Checks

`signoff run signoff/ring.toml` runs DRC (KLayout's deck on one thread and Magic's full rules), LVS with netgen and the extracted view on the four leaves, and one row on the ring alone (ring_alone_swing, the bare ring's swing at code 01 and vtune 0.9 V with the leaves extracted). It also plants the core_pair_gate_wire fault, which moves one cross-coupled gate wire in the core_pair script, and LVS must then fail.

## Design failures

- The varactors were written in the schematic as one device of w=680 nf=136. In ngspice that form gives a varactor Q of 14 at 2.5 GHz (tt, vtune 0, one varactor in a scratch deck), against 141 for the same device written finger by finger, which is how it is drawn and extracted. The first cut therefore carried about ten times the varactor loss it has, and the desired-mode gain at ss_hot read 2.25 on the schematic against 2.54 on the extracted ring (modes bench). Every multi-finger device of a drawn leaf is now written finger by finger with m and mult.
- Drawing added 251 fF on each tank node in core_pair, 426 fF in varactor_pair (412 fF of it Magic's metal4-over-metal3 term beside the coupling MIM) and about 120 fF in band_bank, well past the 190 fF of the review's estimate. With the first band plan the extracted ring reached only 2375 MHz at ss_hot, code 00, vtune 1.6 V, and cover_mhz was -175 (tuning bench, ss_hot). The base MIM went from 23 to 18.5 um (1.07 to 0.70 pF), which brought cover_mhz to 65.6 at ss_hot on the extracted ring.
- With the smaller base MIM the band bank's via4 rows ran past the metal5 rails (m5.3, 9 errors in KLayout's deck). The vias are now clipped to the rails.
- The bare ring's operating point failed at ff_cold in the ring_alone bench, singular at the pick-up loop, which has no dc path without the buffer. The bench now ties loop_ct to ground through 100 kohm.
