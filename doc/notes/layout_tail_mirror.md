# tail_mirror layout

tail_mirror holds the NMOS tail mirror's diode, the filter on the tail line and the two disable switches. It is drawn by layout/tail_mirror.tcl, which places the kit's generators and wires them in Magic. The cell is 130.0 x 138.4 um (17,998 um2). Almost all of that is the MIM array.

| Port | Order | Layer | Description |
|---|---|---|---|
| iref | 1 | metal2 | reference current in, diode gate and drain |
| vtail | 2 | metal4 | filtered tail gate line to the four core_pair tails |
| en_b | 3 | metal2 | high disables, pulls iref and vtail to vss |
| vss | 4 | metal1 | ground and substrate |

The series nodes of the filter resistor carry plain labels (f1 to f4), so the extracted netlist keeps their names.

## Placement

- The transistor row sits at the bottom. The diode is one nfet generator with nf=22, w=2 l=1 and the gate contacted on top only. The 20 inner fingers are the diode. The two end fingers are dummies with gate, source and drain on vss. The active fingers are the core_pair tails' unit.
- xmoff (w=4 l=0.15) sits beside the diode. xmtoff (w=2 l=0.15) sits under the east end of the filter resistor, where vtail comes down. Both take their gate from the bottom contact.
- The filter resistor is one res_high_po_0p35 generator with five strips of l=95, rotated so that the strips run east-west above the transistor row. m1 bridges at alternate ends put them in series, with iref at the west end of the lowest strip and vtail at the east end of the highest.
- The MIM is one cap_mim_m3_1 generator, a 4 x 4 array of 29 um units, on top.

## Wiring

- Diode: each source/drain strip has one via1, to an iref bar (even strips 2 to 20) or a vss bar (the rest) in metal2 across the diffusion. The active gates share an m1 bar, with one via1 per finger down to the iref bar. Each dummy gate is joined in m1 to its outer strip.
- iref runs in metal2 from the diode's bar east to xmoff's drain and north to the lowest resistor strip.
- vtail leaves the top strip on a metal2 riser that drops to xmtoff's drain and climbs through via2 and via3 to a metal4 bar under the MIM array. The bar picks up the top-plate stubs of the four columns.
- The generator joins the bottom plates within a column only. We fill the metal3 gaps between the columns, so all bottom plates form one sheet, and bring that sheet to a vss spine on the west edge.
- vss is an m1 rail under the transistor row plus the spine. The rail reaches the metal1 side of every guard ring (bottom side of the diode's, west side of the switches', south side of the resistor's). The diode's vss bar lands on the spine. Every substrate tap is on vss.
- en_b runs in metal2 along the rail between the two switch gates.

## Checks

All checks were run from the project root on a private configuration copied from the template, with the cell's `extracted` netlist added.

| Check | Command | Result |
|---|---|---|
| Build | `make build/layout/tail_mirror.gds build/layout/tail_mirror.spice` | GDS and merged netlist written |
| DRC | `signoff run signoff/wip_tail_mirror.toml --only drc,lvs,pex` | no violation (KLayout deck and Magic full rules) |
| LVS | same | 24 devices and 4 ports match |
| PEX | same | 1,274 fF of wiring capacitance |

The merged netlist that the benches simulate (build/layout/tail_mirror.spice, written by layout/extract.tcl and layout/merge.py through make) has the schematic's ports in order (iref vtail en_b vss) and 25 devices: the diode (m=20), the dummy pair (m=2, every terminal on vss), the two switches, five resistor strips and sixteen MIM units. The parallel MIM units are not merged.

Almost all of the wiring capacitance is on vtail to vss (1.24 pF). Magic counts the metal4 top-plate straps over the metal3 bottom plates in addition to the MIM devices, as the tool notes warn. The line then carries 28.4 pF against 27.2 pF of MIM units. The schematic's 1.70 pF per unit and 95.5 kohm per strip (477 kohm in all) were read from a small ngspice run at tt with 1 V across the strip, outside the project benches.

## Design failures

- With metal on all four sides of every guard ring, the generators' corner contacts broke mcon spacing and m1 width (24 and 18 errors). Each ring now has metal on one side only, the side the vss wiring reaches.
- The top poly contact of the l=0.15 switches is a lone m1 pad under the minimum m1 area. The switches are now drawn with the bottom contact only.

## Schematic changes

- The WIRE LOADS section is removed, since extraction now supplies the wire loads.
- The diode's comment now mentions the drawn dummies. The filter's comment gives 27 pF, which is the sixteen units' total, in place of 30 pF.

No device size, value or connection changed.
