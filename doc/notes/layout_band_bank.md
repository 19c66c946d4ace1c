# band_bank layout

band_bank holds the base MIM across the tank, the two switched bits with their plate bias resistors, and the two inverters that drive the bias. It is drawn by layout/band_bank.tcl, which places the kit's generators and wires them in Magic. The cell is 50.0 x 99.9 um (4,995 um2) with the base MIM at 18 um. The bit MIMs, bias resistors and their wiring on the p side are the mirror image of the n side about x = 0, and the switches sit on the axis.

| Port | Order | Layer | Description |
|---|---|---|---|
| p | 1 | metal5 | tank node, rail on the west |
| n | 2 | metal5 | tank node, rail on the east |
| band1 | 3 | metal1 | bit 1 control, high closes xsw1 |
| band0 | 4 | metal1 | bit 0 control, high closes xsw0 |
| vdd | 5 | metal1 | inverter supply and pfet wells |
| vss | 6 | metal1 | substrate, every guard ring is p-tap |

x0_p and x0_n (probed by the benches) and x1_p, x1_n, bit0_b, bit1_b carry plain labels.

## Placement

- The switches are nfet generators (w=5 l=0.15, nf=32 and nf=64) turned by 90 degrees and centred on the axis, so their strips run across it. xsw0 sits under xsw1.
- Beside each switch, outwards: a metal2 spine, the 20 kohm bias resistor (res_high_po_0p35, l=20) and the bit MIM, one 14 um unit for bit 0 and a generator column of two units for bit 1.
- The base MIM is one 23 um unit on top, centred on the axis. Its side is the Tcl variable `base_side`, and the tabs that reach the rails fit sides up to about 34 um.
- The inverters sit at the bottom, inv0 under the p side and inv1 under the n side, above the four metal1 buses.

## Wiring

- Switch strips alternate between the plates. Even strips reach the west spine (x_p) and odd strips the east spine (x_n) on metal2 fingers of equal length. The gate contacts alternate ends at l = 0.15, so both gate bars run down to an m1 join under the device.
- Each bit MIM's bottom plate is stretched in metal3 towards the axis, over its spine and the top head of its bias resistor, and takes both through via2 outside the capm.
- The bit MIM top plates reach the rails through metal4 tabs above each MIM with via4. The rails are 8 um of metal5 and carry the p and n labels at the top.
- The base MIM's top plate reaches the p rail through a metal4 tab on the west, and its bottom plate reaches the n rail through the generator's contact strip and a metal4 tab on the east. This one unit is the cell's only asymmetric part, and it puts 9 fF more on n than on p.
- bit0_b and bit1_b run across the cell in metal3 below the bits and rise to the resistor feet on metal2. xsw0's gate goes down the axis to band0 in metal2, and xsw1's gate passes over xsw0 in metal3 before dropping to band1.
- The switch guard rings are tied in m1 to the resistor guard rings, and these reach the vss bus on metal2.

## Checks

All checks were run from the project root on a private configuration copied from the template.

| Check | Command | Result |
|---|---|---|
| Build | `make build/layout/band_bank.gds build/layout/band_bank.spice` | GDS and merged netlist written |
| DRC | `signoff run signoff/wip_band_bank.toml --only drc,lvs,pex` | no violation (KLayout deck and Magic full rules) |
| LVS | same | 17 devices and 6 ports match |
| PEX | same | 368 fF of wiring capacitance |

The merged netlist (build/layout/band_bank.spice) has the schematic's ports in order and 17 devices: two switches (m=32 and m=64), four inverter transistors, four bias resistors and seven MIM units.

Extraction adds on each port:

| Net | p | n |
|---|---|---|
| to the other port (base MIM overlap, 4.5% of it) | 48.6 fF | 48.6 fF |
| to the bit 0 plate | 19.1 fF | 19.1 fF |
| to the bit 1 plate | 40.2 fF | 40.3 fF |
| to vss | 11.0 fF | 20.1 fF |
| other nets | 0.1 fF | 0.2 fF |
| total | 118.9 fF | 128.2 fF |

The terms to the port and to the plates are Magic's metal4-over-metal3 count in parallel with the MIMs. At 2.5 GHz, tt, with p and n driven differentially, the bank is 1.225 / 1.400 / 1.580 / 1.756 pF for band1 band0 = 00 / 01 / 10 / 11 on the merged netlist, against 1.123 / 1.306 / 1.489 / 1.672 pF on the schematic. This was a one-off ngspice run outside the project benches.

## Design failures

- The first via4 regions on the bit MIM tabs were 1.0 um tall, too small for a via4 cut with its enclosure. Magic's DRC passed them, but no cut was written, and LVS found the bit MIM top plates open. The regions are now 1.8 um tall.

## Schematic changes

- The four bias resistors are now res_high_po_0p35 with l=20, which the generator draws. The value is unchanged (20.9 kohm at tt).
- The WIRE LOADS section is removed.

No device size, value or connection changed.

Later changes:

- The base MIM went from 23 to 18.5 um (1.07 to 0.70 pF) once the extracted capacitance of all four leaves was known (doc/notes/layout.md). Its via4 rows are clipped to the metal5 rails, which a smaller base would otherwise leave them past (m5.3).
- The switches are written finger by finger (16 and 32 fingers of w=5 with m and mult), as drawn and extracted. The figures above were read before both changes.
- Both switches were doubled (nf=32 and nf=64) for the desired mode's gain at the fast, hot crossing, and the base MIM went from 18.5 to 18 um to take back their off-state capacitance (doc/notes/crossings.md). xsw1 moved down from y=50 to y=48 and the base MIM up from y=80 to y=82. `signoff run signoff/ring.toml` passes DRC and LVS on the redrawn cell. The extraction table above was not read again.
