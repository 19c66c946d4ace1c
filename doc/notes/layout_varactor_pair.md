# varactor_pair layout

varactor_pair holds the two inversion-mode varactors, their coupling MIMs, the channel bias resistors and the bias bypass switches. It is drawn by layout/varactor_pair.tcl, which places the kit's generators and wires them in Magic. The cell is 123.0 x 104.2 um (12,817 um2). The n half sits at x > 0 and the p half is its exact mirror about x = 0, so every wire on p has a twin of the same length on n.

| Port | Order | Layer | Description |
|---|---|---|---|
| p | 1 | metal5 | tank node, top plates of the p coupling MIM |
| n | 2 | metal5 | tank node, top plates of the n coupling MIM |
| vtune | 3 | metal1 | varactor gates |
| vch | 4 | metal1 | channel bias, bias resistor feet and switch sources |
| pulse_b | 5 | metal1 | low closes the bypass switches |
| vdd | 6 | metal1 | varactor and switch wells |
| vss | 7 | metal1 | substrate, resistor guard rings |

chan_p and chan_n (probed by the benches) and bypass_p, bypass_n carry plain labels.

## Placement

- Each half is covered by its coupling MIM, one cap_mim_m3_1 generator of 2 x 3 units of 27.3 um (9.04 pF). Every other device of the half sits under the MIM.
- The varactor is one pfet generator with w=5 l=0.35, nf=34 and m=4, which draws 34 fingers in each of 4 rows (136 fingers, 680 um).
- The bias resistor is one res_high_po_0p35 generator with seven strips of l=34.35 side by side (246 kohm). The strips keep the length of the earlier three-strip resistor, so it only grows sideways, by 3.3 um towards the cell edge. The bypass resistor is a res_high_po_1p41 of l=5.65 and sits above its switch (pfet, w=5 l=0.15 nf=4).
- The ports vtune, vch, pulse_b, vdd and vss are metal1 buses under the MIMs across the full width.

## Wiring

- The bottom plates of each array are joined into one metal3 sheet by filling the gaps between units. That sheet is the channel node. Via2 is not allowed under capm, so every connection to the sheet lands in a gap between units: the varactor's plate in the column gap, the bias resistor in the upper row gap and the bypass resistor in the lower one.
- The varactor's source/drain strips each get one via1 per row to a metal2 plate over the whole device. The gate contacts of every row are joined by m1 bars, which meet at an m1 spine on the axis side that runs down to the vtune bus. The rows also share poly at their shared contact rows.
- The top plates cannot take via4 over the MIM contacts, so they are brought out in metal4 above the array to a header of metal4 and metal5 joined by via4. The header carries the p (or n) label next to the axis.
- The seven bias strips are put in series by m1 bridges at alternate ends. vch enters at the foot of the first strip, and the head of the last strip rises in metal2 to the upper row gap.
- Each guard ring gets mcon and m1 on one side. Metal2 leads take the remaining terminals down to their buses.

## Checks

All checks were run from the project root on a private configuration copied from the template.

| Check | Command | Result |
|---|---|---|
| Build | `make build/layout/varactor_pair.gds build/layout/varactor_pair.spice` | GDS and merged netlist written |
| DRC | `signoff run signoff/wip_varactor_pair.toml --only drc,lvs,pex` | no violation (KLayout deck and Magic full rules) |
| LVS | same | 32 devices and 7 ports match, and the merged netlist matches the schematic |
| PEX | same | 1,546 fF of wiring capacitance |

The merged netlist (build/layout/varactor_pair.spice) has the schematic's ports in order and 32 devices: two varactors (m=136), two switches (m=4), fourteen bias strips, two bypass resistors and twelve MIM units.

Extraction adds 426.1 fF on p and the same on n. Of that, 412.4 fF is to the channel node, which is Magic's metal4-over-metal3 term in parallel with the MIM (4.6% of 9.04 pF). The rest is 10.0 fF to vss, 2.6 fF between p and n, and under 1 fF to vdd, vtune and the other half's channel.

The pair was measured at 2.5 GHz, tt, with p and n driven differentially, vch = 1.4 V and the bypass open. This was a one-off ngspice run outside the project benches.

| vtune | Schematic | Merged netlist |
|---|---|---|
| 0 V | 1.02 pF, Q 161 | 1.09 pF, Q 152 |
| 0.9 V | 0.26 pF, Q 164 | 0.36 pF, Q 123 |
| 1.8 V | 0.24 pF, Q 153 | 0.33 pF, Q 116 |

## Design failures

- Via4 on a MIM's top plate overlaps the generator's top-plate contacts, which Magic does not let stack (36 overlap errors). The top plates now reach via4 outside the capm.
- Via2 under capm broke capm.8 (254 errors). The channel vias moved into the gaps between MIM units.
- With bconnect 1, the bottom-plate strips reach the array's top edge, where the top-plate header would have shorted them to p. The arrays are drawn with bconnect 0, since the metal3 fill joins the bottom plates anyway.
- The channel plate is wider than 3 um, so leads next to it need 0.28 um (met2.3b). The vdd lead now steps away from the plate.
- A Tcl proc named `tag` replaces Magic's own `tag` command, and one named `switch` replaces Tcl's and breaks the generators. The helpers use other names.

## Schematic changes

| Device | Before | After |
|---|---|---|
| xcc_p, xcc_n | one 67 um unit, 9.02 pF | six 27.3 um units each (xcc_p1 to xcc_p6, xcc_n1 to xcc_n6), 9.04 pF |
| xrv_p, xrv_n | res_high_po w=0.35 l=105, 105.4 kohm | seven res_high_po_0p35 strips of l=34.35 each in series (xrv_p1 to xrv_p7, xrv_n1 to xrv_n7), 246.0 kohm |
| xrs_p, xrs_n | res_high_po w=1 l=3.7, 1.58 kohm | res_high_po_1p41 l=5.65, 1.58 kohm |
| xmv_p, xmv_n | w=680 nf=136 | w=5 nf=1 m=136, ad = as = 0.7463 and pd = ps = 5.446 a finger |
| xsv_p, xsv_n | w=20 nf=4 | w=5 nf=1 m=4, ad=0.825 as=1.1875 pd=5.33 ps=7.975 a finger |

The resistances were read from a one-line ngspice op at tt (35.1 kohm a strip). The WIRE LOADS section is removed.

The bias resistor went from 105 to 246 kohm to lower the noise it puts on the varactor channels at 1 MHz. With the channel's 11 to 12 pF its time constant is about 3 us.

The varactors and switches are now written one finger a device, as they are drawn and extracted. Written as w=680 nf=136, a single varactor simulates a Q of 14 at 2.5 GHz (vtune = 0, channel at 1.4 V, tt), against 141 for the same device written finger by finger. The areas are the drawn p+ shared evenly. One channel net has 203 um2 and 1,481 um of perimeter over 272 finger sides. A switch has 3.3 um2 (21.3 um) on bypass and 4.75 um2 (31.9 um) on vch.
