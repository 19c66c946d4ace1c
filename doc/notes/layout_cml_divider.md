# cml_divider layout

Both CML dividers of the prescaler are drawn by one procedure, `divider` in layout/cml.tcl. layout/cml_divider_first.tcl calls it with 75 tail units a latch and 2.25 um loads, layout/cml_divider_second.tcl with 50 units and 4.0 um loads. Everything else is the same in the two leaves.

| Leaf | Size (um) | Area (um2) | Fingers extracted | Devices merged | Wiring (fF) |
|---|---|---|---|---|---|
| cml_divider_first | 197.6 x 60.1 | 11,884 | 200 | 24 | 356.3 |
| cml_divider_second | 133.1 x 63.6 | 8,472 | 150 | 23 | 280.8 |

The width is the tail row. Each latch stack above and below it is about 16 um wide.

| Port | Order | Layer | Description |
|---|---|---|---|
| vdd | 1 | metal2 | load rails at the top and bottom edges, joined by metal3 straps |
| vss | 2 | metal2 | tail row's middle bus, sources and guard rings |
| vbn | 3 | metal1 | tail gate bars along the tail row |
| clkp | 4 | metal3 | left clock link, master track pair and slave hold pair |
| clkn | 5 | metal3 | right clock link, master hold pair and slave track pair |
| outp | 6 | metal3 | slave drain link, right |
| outn | 7 | metal3 | slave drain link, left |

The internal nets carry labels with their schematic names on metal2: mp and mn (probed by the benches, which inject the start kick into mp), mtrack, mhold, mtail, strack, shold and stail.

## Placement

- The master latch sits above the tail row and the slave below it. The slave is drawn by the same procedure in a frame turned over about the tail row, with its nets renamed, so the two latches are mirror images top to bottom.
- Each latch has the clock pair next to the tail row, then the track and hold row, then the loads. Every row is centred on x = 0, and its left and right halves are mirror images with the nets of each pair exchanged.
- The clock pair is one generator of 11 fingers (w=3 l=0.15): d A A B B d A A B B d. A is the device on the left clock link (xm1 in the master, xm9 in the slave), B the other. Dummies at both ends and on the axis are shorted to the tail.
- The track and hold pairs share their drains, so they are one generator of 11 fingers (w=5 l=0.15). Each half holds track (d1), hold (d1), hold (d2), track (d2), where d1 is mp in the master and outp in the slave. The fingers of the two track devices then alternate along the row, and so do those of the two hold devices. A dummy at each end and one on the axis sit on the track source.
- The centre dummy makes the finger count odd. At l=0.15 the generator alternates the gate contacts between the two sides, and with an odd count fingers g and nf-1-g are contacted on the same side, so each row is its own mirror image.
- The loads are one res_high_po_1p41 generator with two strips side by side (l=2.25 or 4.0), d1's load on the left.
- The tail row holds both latches' units (w=2 l=1) in one generator, mtail and stail alternating two fingers at a time, mirror images about the axis with the nets exchanged. With 75 units a latch a single finger of each net sits at its end of the row, next to an end dummy shorted to that net. With 50 units the end dummies are on vss. The units copy the mirror diode, which is drawn in tail_mirror and not in these leaves.

## Wiring

- Source and drain strips reach metal2 buses over the diffusion through via1. Gate contacts reach metal2 buses beside the row on metal1 stubs.
- Where the two nets of a pair must cross the axis, their buses trade levels there in a twist: net X crosses on a short metal3 riser, net Y on a metal2 dogleg. A riser and a dogleg load their nets differently, so the twists are chosen to give every net one of each: the clock row's two gate twists have the master's A and the slave's B as X, the drain twist has d1 as X in both latches, and the track-gate twist has the master's in2 and the slave's in1 as X. The drain twist lies under the track and hold row next to the track-gate twist, among the same clock-row risers.
- The clock row's four drains rise on metal3 to the track and hold buses of the row above. All four risers run on to the track bus, so they are mirror images whichever bus they end on.
- Vertical metal3 columns at fixed distances from the axis carry the links: track-gate risers at 3.6 um, the master's drain links at 4.35 um, the slave's at 5.1 um, the clock links at 5.85 um, vdd at 6.6 um and vss at 7.35 um. A divide-by-two needs one crossing of its output pair between master and slave, and the track-gate twist provides it.
- The guard rings of every row and of the loads are tied on metal2 to the vss straps, which drop onto the tail row's vss bus.

## Checks

All checks were run from the project root on a private configuration, build/scratch/cml.toml, which lists the three CML leaves with their schematic, layout and extracted keys.

| Check | Command | Result |
|---|---|---|
| Build | `make build/layout/cml_divider_first.gds build/layout/cml_divider_first.spice` and the same for the second | GDS and merged netlist written |
| DRC | `signoff run build/scratch/cml.toml --only drc,lvs,pex` | no violation (KLayout deck and Magic full rules) |
| LVS | same | 18 devices and 7 ports match, both leaves |
| PEX | same | 356.3 fF (first), 280.8 fF (second) of wiring |

The merged netlists keep the schematic's port order and hold the 14 transistors with m equal to their finger count, the shorted dummy groups, and the four load strips.

## Pair capacitance

Totals of the C lines that touch each net in the merged netlist (build/layout/cml_divider_first.spice, from make):

| Net | Total (fF) | Main terms |
|---|---|---|
| clkp | 13.231 | vss 3.61, clkn 2.91, mn 1.13, mtail 1.07, outn 0.90, stail 0.90 |
| clkn | 13.221 | vss 3.61, clkp 2.91, mp 1.13, stail 1.07, outp 0.97, mtail 0.90 |
| mp | 20.713 | outp 3.97, vss 3.90, mtrack 3.13, mn 2.84, mhold 2.43, outn 1.73 |
| mn | 20.633 | outn 3.95, vss 3.91, mp 2.84, mhold 2.75, mtrack 2.52, outp 1.72 |
| outp | 21.294 | vss 4.04, mp 3.97, outn 2.93, shold 2.90, strack 2.59, mn 1.72 |
| outn | 21.250 | vss 4.05, mn 3.95, strack 2.99, outp 2.93, shold 2.21, mp 1.73 |

The pairs differ by 0.010 fF (clock), 0.081 fF (mp, mn) and 0.044 fF (outputs). The second divider gives the same totals within 0.001 fF, since only the tail row and the load strips differ.

- The geometry is mirror symmetric except the twists, the via landings of the clock row's risers and the tail row's vias to its mtail and stail buses. This was checked by mirroring the GDS about x = 0 with KLayout and comparing each layer with the original.
- mp and mn split their terms to mtrack and mhold unevenly (3.13 and 2.43 against 2.52 and 2.75 fF). The clock row's drains are mirror images with mtrack and mhold exchanged, while the track and hold row maps each source onto itself, so the risers between the rows land on different buses. The totals still agree within 0.1 fF.

## Function

The prescaler bench was run on a private configuration (build/scratch/cmlsim.toml) with cml_buffer and both dividers extracted and cml_to_cmos and tspc_divider as schematics (`signoff sim build/scratch/cmlsim.toml prescaler --corner C`), and again with `--schematic`.

| Corner | View | divide_count | div_high_pct | div_low_pct | clk_vpp, lowest (V) | idd_ma |
|---|---|---|---|---|---|---|
| tt | extracted | 16 | 100 | 0.01 | 0.688 | 4.315 to 4.347 |
| tt | schematic | 16 | 100 | 0.01 | 0.792 | 4.317 to 4.347 |
| ss_hot | extracted | 16 | 99.99 | 0.01 | 0.675 | 4.201 to 4.229 |
| ss_hot | schematic | 16 | 99.99 | 0.01 | 0.796 | 4.206 to 4.233 |
| ff_cold | extracted | 16 | 100 | 0.01 | 0.773 | 4.418 to 4.448 |
| ff_cold | schematic | 16 | 100 | 0.01 | 0.871 | 4.418 to 4.447 |

The bench's own div_cycles_min and div_cycles_max were 16 in every run. At tt the first divider drew 1.454 to 1.456 mA extracted (1.455 to 1.457 mA schematic) and the second 0.988 to 0.989 mA (0.990 to 0.991 mA). The schematics no longer carry wire loads, so the schematic rows have no wiring at all. The extracted rows carry the buffer's own wiring and the first divider's clock inputs, about 14 and 13 fF on each clock net, and their carrier swing is about 0.1 V lower.

## Schematic changes

- The loads are res_high_po_1p41 with the same l (2.25 um, 4.0 um). The old generic res_high_po at w=1.41 and the fixed-width model gave the same value in an operating point at tt with 1 V across each resistor, 796.1 and 1199.1 ohm, outside the project benches. In this kit's model files the fixed-width models call the generic one at their own width.
- The WIRE LOADS sections are removed.

No transistor size or connection changed. The clock and track and hold devices stay in the w and nf form, and LVS matches them to the drawn fingers.

## Design failures

- The first LVS found 25 nets against 15. The clock row's drain risers started above the strips without a via stack, so the four drains floated. Each drain strip now has a stack from metal1 to metal3.
- The master's in2 and the slave's in1 were then open. Their link entry had been drawn on one side only, and the mirror image was added.
- DRC found 26 metal3 spacing errors between columns 0.6 um apart, whose via landings are 0.4 um wide, and two metal2 enclosure errors where a gate via overhung the end of a dogleg's bus. The columns are now 0.75 um apart and the bus covers the dogleg.
- The first balanced layout gave clkp 13.13 against clkn 12.73 fF. Each latch had one clock twist of each kind, but the upper twist sits between the drain risers at 0.72 um, which load a metal3 riser more than a dogleg (0.15 fF to each of mtrack and mhold). Each latch now uses the same X in both its clock twists and the other latch the other net, which brought the difference to 0.01 fF. The same reasoning moved the drain twist from over the diffusion to the place beside the track-gate twist.
- The risers from the clock row then ended on two buses, and the longer pair ran 0.8 um further over the d1 strips. Running all four to the same height took mp and mn from 0.12 to 0.08 fF apart.

## Planted fault

tests/faults/divider_clock_crossed.patch joins the two clock trees of the first divider's slave to the opposite links, so its track pair runs on clkp and the slave tracks together with the master. The change sits in `latch` and applies only when the cell being drawn is cml_divider_first. Applied with `patch -p1` to a copy of the project under /tmp:

- `make build/layout/cml_divider_first.gds build/layout/cml_divider_first.spice` builds, and DRC passes.
- LVS catches it and reports strack and shold as wired differently.
- `signoff sim` refuses an extraction that does not match the schematic, so the faulty merged netlist was given as the cell's schematic in a private configuration. The prescaler bench at tt then gave divide_count 4 to 8 and div_cycles_min 4.3 to 8 instead of 16.
- As a `[[fault]]` with `fails = "spec:clock_path_ratio"` in a private configuration (`signoff run CONFIG --only spec,faults -j 1`), the ratio row caught it (5 cycles at tt) when cml_divider_first had no `extracted` key and signoff extracted the patched layout itself. With the `extracted` key the row gave no value at any corner, since the patched netlist no longer matches the schematic, and the fault counted as not caught.

signoff/clock.toml therefore gives cml_divider_first no extracted key, and in the CI run of dd1cd1c the fault failed clock_path_ratio: 12 values from 5 to 9 carrier cycles a div_clk period, every one outside the row, 5 at tt.
