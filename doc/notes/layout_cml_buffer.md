# cml_buffer layout

cml_buffer holds the input pair on the pick-up loop, its two loads, the tail, the two MIMs and the centre-tap bias. It is drawn by layout/cml_buffer.tcl, which uses the row, twist and tail procedures of layout/cml.tcl. The cell is 184.7 x 57.3 um (10,578 um2), set by the tail row along the bottom and the 47 um bias resistor. Magic extracts 178 devices, which merge into 13, and 420.2 fF of wiring.

| Port | Order | Layer | Description |
|---|---|---|---|
| vdd | 1 | metal2 | load rail, also down to xr3 |
| vss | 2 | metal2 | tail row's lower bus, MIM bottom plates, guard rings |
| vbn | 3 | metal1 | tail gate bars, also xm5's gates |
| inp | 4 | metal3 | left gate riser |
| inn | 5 | metal3 | right gate riser |
| ct | 6 | metal2 | centre tap: xr3, xm4, xc1's top plate |
| outp | 7 | metal3 | right load riser |
| outn | 8 | metal3 | left load riser |

tail, replica and enable carry plain labels on metal2.

## Placement

- The tail is one generator of 142 fingers (w=2 l=1), the 140 units and a vss dummy at each end, two fingers round each drain. The units copy the mirror diode, which is drawn in tail_mirror and not here.
- The input pair is one generator of 19 fingers (w=6 l=0.15) above the middle of the tail row: d A A B B A A B B d A A B B A A B B d, A = xm1 (outn, gate inp), B = xm2. The three dummies are shorted to the tail. With the centre dummy the finger count is odd, so the generator's alternating gate contacts leave the row its own mirror image.
- The loads are one res_high_po_2p85 generator with two strips side by side (l=4.0), outn's on the left.
- xc2 (tail) and xc1 (ct) are 30 um MIMs left and right of the pair, their bottom-plate metal4 strips toward the axis. Other metal3 keeps 1.34 um from them (capm.11).
- The centre-tap bias stands right of xc1: xr3 (res_high_po_0p69, l=47) and xr4 (l=24) upright side by side, xm4 above xr4, and xm5 (ten fingers of w=1 l=0.5) next to the tail row.

## Wiring

- outn and outp each run on two bus pairs over the diffusion that trade levels at the axis, the first with outn crossing on a metal3 riser and the second with outp, so each output meets one riser and one metal2 dogleg. The tail bus lies between the two pairs.
- The gate contacts reach metal2 buses above and below the row, twisted the same way with inp as the riser net above and inn below. Metal3 risers at 5.6 um from the axis join the upper and lower buses of each gate net and carry the ports.
- Metal3 risers at 1.68 um take outn and outp up to the load strips, and risers at 4.32 um take the tail down to the tail row's upper bus. The pair's and the loads' guard rings are tied to vss straps at 6.4 um.
- xc2's top plate reaches the tail row's tail bus through a metal4 tab on its outer edge. xc1's top plate reaches the ct line through a metal4 tab on its outer edge as well. Both bottom plates drop on metal3 tabs to the vss bus.
- The vdd rail runs across both MIMs to the same length on each side and down onto xr3's lower head. ct joins xr3's upper head, xm4's drain and its gate, which is tied to the drain in metal1, and the MIM tab. replica joins xm4's source and xr4's upper head, enable xr4's lower head and xm5's drains. xm5's gate bar drops onto the tail row's vbn bar in metal1, and its sources reach the vss bus on metal3. The guard rings of xr3, xr4 and xm4 reach vss only through the substrate.

## Checks

All checks were run from the project root on a private configuration, build/scratch/cml.toml, with the three CML leaves and their extracted netlists.

| Check | Command | Result |
|---|---|---|
| Build | `make build/layout/cml_buffer.gds build/layout/cml_buffer.spice` | GDS and merged netlist written |
| DRC | `signoff run build/scratch/cml.toml --only drc,lvs,pex` | no violation (KLayout deck and Magic full rules) |
| LVS | same | 11 devices and 8 ports match |
| PEX | same | 420.2 fF of wiring |

The function of the buffer was checked with both dividers in the prescaler bench. Those runs and their figures are in the cml_divider layout note.

## Pair capacitance

Totals of the C lines that touch each net in the merged netlist (build/layout/cml_buffer.spice):

| Net | Total (fF) | Main terms |
|---|---|---|
| inp | 9.378 | vss 3.56, inn 2.61, tail 1.48, outn 1.27, outp 0.36 |
| inn | 9.324 | vss 3.59, inp 2.61, tail 1.53, outp 1.18, outn 0.31 |
| outp | 14.290 | tail 9.20, outn 2.20, vss 1.28, inn 1.18, inp 0.36 |
| outn | 14.283 | tail 9.16, outp 2.20, vss 1.28, inp 1.27, inn 0.31 |

- The outputs differ by 0.006 fF and the inputs by 0.054 fF.
- Most of each output's load is to the tail, from drain strips beside source strips and the drain buses beside the tail bus.
- tail carries 186.1 fF and ct 88.5 fF, nearly all to vss. Most of it is Magic's metal4-over-metal3 term inside each MIM, in parallel with the 1.8 pF devices.

## Schematic changes

- xr1 and xr2 are res_high_po_2p85 with l=4.0, xr3 and xr4 res_high_po_0p69 with l=47 and l=24. An operating point at tt with 1 V across each resistor gave the same values for the generic and the fixed-width models at equal w and l (598.8 ohm, 22.66 kohm, 11.83 kohm), outside the project benches. In this kit's model files the fixed-width models call the generic one at their own width.
- The WIRE LOADS section is removed.

No transistor or MIM size and no connection changed. The pair and xm5 stay in the w and nf form, and LVS matches them to the drawn fingers.

## Design failures

- xm5 was first drawn as ten fingers of w=10, and LVS reported W=100 against 10. The schematic's w is the total width, so the fingers are 1 um wide, and the drain and source buses share the 1 um of diffusion.
- xm4's lower gate contact was a lone metal1 pad under the minimum metal1 area. xm4 is now drawn with the upper contact only. Without it the generator places the device 0.155 um low in its box, which put the gate-to-drain tie 0.055 um from the drain strip until the placement allowed for it.
- Via1 on the resistor heads and via2 on the ct stack lacked metal enclosure, and the ct stack's metal3 was under the minimum area. The metal around them was enlarged.
