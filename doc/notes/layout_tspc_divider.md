# tspc_divider layout

tspc_divider is the true single-phase clock divide-by-2 with its output inverter pair. One leaf serves both stages of the prescaler. It is drawn by layout/tspc_divider.tcl with the row and wiring procedures of layout/cmos.tcl, which it shares with cml_to_cmos. The cell is 8.0 x 11.2 um (90 um2). The pfets sit in one row above a 1.8 um routing channel and the nfets in one row below it, each row with its diffusion edge on the channel. The strips and gates of the multi-finger generators lie on one column grid of 0.48 um, the finger pitch, so the clocked gates of the two rows face each other across the channel.

| Port | Order | Layer | Description |
|---|---|---|---|
| vdd | 1 | metal1 | supply, n-tap rail along the top edge |
| vss | 2 | metal1 | ground, substrate tap rail along the bottom edge |
| clk | 3 | metal2 | clock in, channel track at the left edge |
| out | 4 | metal2 | divided clock, riser at the right edge |

The internal nets carry labels of their schematic names: s1, s2 and s3 on their shared strips, and x, y, qb and a on their tracks.

## Placement

Devices in series or with a common source share one generator, so s1, s2 and s3 are single strips and need no wiring.

| Row | Generator | Strips, left to right | Fingers |
|---|---|---|---|
| pfet | w=1, three fingers | x, s1, vdd, y | xm2 (clk), xm1 (qb), xm4 (clk) |
| pfet | w=1, two fingers | qb, vdd, a | xm7 (y), xm11 (qb) |
| pfet | w=4, one finger | vdd, out | xm13 (a) |
| nfet | w=1, four fingers | y, s2, vss, s3, qb | xm5 (x), xm6 (clk), xm9 (y), xm8 (clk) |
| nfet | w=0.5, two fingers, upside down | x, vss, a | xm3 (qb), xm10 (qb) |
| nfet | w=2, one finger | vss, out | xm12 (a) |

The generator puts the gate contacts of odd fingers below the diffusion and even ones above. With this order both clocked pfets have their contacts on the channel, and so have both clocked nfets, directly below them. The output buffer is drawn at its schematic size, with xm13 (w=4) setting the cell height.

## Wiring

- clk is two metal1 risers of 1.2 um, each from an nfet contact straight up to the pfet contact above it (xm6 to xm2, xm8 to xm4), and one metal2 track that joins them and runs 2.0 um further to the port at the left edge.
- a is a metal1 riser through the channel from the drain of xm11 to the drain of xm10, and a second one between the gate contacts of xm13 and xm12, joined by a channel track.
- The other gate contacts and the free ends of the outer strips take short metal1 stubs to metal2 tracks: two above the pfets, two in the channel and three below the nfets. x, y and qb cross both rows on metal1 in columns that hold no device (x at the left edge, y beside it, qb between the second generators and the output pair).
- A metal2 bus over each row takes the source strips (vdd over the pfets, vss over the nfets) to a metal1 riser at the left edge, which reaches the rail.
- out leaves both output drains on metal2 to a metal2 riser at the right edge.

## Checks

All checks were run from the project root on the private configuration build/scratch/cmos.toml, which lists this cell and cml_to_cmos with their schematic, layout and extracted netlist. make rebuilds a GDS only when the leaf's own script changes, so after each change to layout/cmos.tcl the GDS was removed before the build.

| Check | Command | Result |
|---|---|---|
| Build | `make build/layout/tspc_divider.gds build/layout/tspc_divider.spice` | GDS and merged netlist written |
| DRC | `signoff run build/scratch/cmos.toml --only drc,lvs,pex` | no violation (KLayout deck and Magic full rules) |
| LVS | same | 13 devices and 4 ports match |
| PEX | same | 21.4 fF of wiring capacitance |

The merged netlist has the 13 devices as Magic writes them, since no two fingers are in parallel.

Capacitance that the merged netlist adds, summed over the C lines touching each net (extracted layout, same run):

| Net | Total (fF) | Main terms (fF) |
|---|---|---|
| clk | 1.66 | y 0.57, vss 0.56, vdd 0.30, x 0.09, qb 0.07 |
| x | 3.40 | vss 1.23, y 1.02, vdd 0.45, qb 0.43, s1 0.16 |
| y | 4.17 | x 1.02, vdd 0.87, qb 0.81, vss 0.63, clk 0.57 |
| qb | 4.49 | vdd 1.17, vss 1.12, y 0.81, a 0.68, x 0.43 |
| a | 2.22 | vdd 0.68, qb 0.68, vss 0.61, out 0.17 |
| out | 2.19 | vss 1.04, vdd 0.95, a 0.17 |
| s1, s2, s3 | 0.42 each | the supply and the net on the strip's other side |

- clk carries 1.66 fF against the 3 fF that the removed wire load estimated. x, y and qb carry two to four times their estimates (1, 1 and 2 fF), because each crosses both rows and meets the others on the tracks.
- y, which is dynamic while clk is high, couples 0.57 fF to clk (14% of its total). Its channel track crosses both clk risers, and the clk track crosses its riser.

The prescaler bench with both stages extracted is reported in the cml_to_cmos layout note, section Function: 16 carrier cycles in every divided period at tt, ss_hot and ff_cold.

## Design failures

- The unused second contact of each single finger (xm12, xm13) was a lone metal1 pad under the minimum area (m1.6, 2 errors in KLayout, 6 in Magic). Growing it by 0.075 um above and below then broke the metal1 spacing to the strips (m1.2, 8 errors). The row procedure now grows every single finger's contacts 0.08 um away from the diffusion only.

## Schematic changes

- The WIRE LOADS section is removed, since the extraction now supplies the wire loads.

No device size or connection changed.
