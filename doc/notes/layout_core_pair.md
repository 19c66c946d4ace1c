# core_pair layout

core_pair holds the cross-coupled pfet pair, the nfet pair with its gate-coupling MIMs and bias resistors, the bias bypass and the tail. It is drawn by layout/core_pair.tcl, which places the kit's generators and wires them in Magic. The cell is 64.0 x 58.6 um (3,748 um2). The tank spines come down from the top edge at x = -14.8 um (p) and x = +14.8 um (n), and every block beside them has a twin on the other side: the MIMs, resistors and switches are mirrored about x = 0, and the transistor rows are interdigitated so that the p and n units alternate along each row.

| Port | Order | Layer | Description |
|---|---|---|---|
| p | 1 | metal4 | tank node, left spine |
| n | 2 | metal4 | tank node, right spine |
| tail | 3 | metal3 | nfet pair sources, tail drains |
| vtail | 4 | metal3 | tail gates |
| vgn | 5 | metal2 | nfet gate bias, switch sources and wells |
| pulse_b | 6 | metal2 | low closes the bypass switches |
| vdd | 7 | metal2 | pfet sources and well |
| vss | 8 | metal3 | tail sources, substrate |

gate_p, gate_n (probed by the benches) and bypass_p, bypass_n carry plain labels on metal3.

## Placement

The sizes that may still change (nfet pair w, l and fingers, tail unit w, l, count and rows) are Tcl variables at the top of the script. The script measures finger pitch and generator extents from the generators, so a change there moves the rest of the floor plan with it.

- The pfet pair is two rows of one pfet generator each (w=5 l=0.15, nf=66) in one n-well. Each row is 32 two-finger units around a drain, A B A B ... A B with A = xmp_p and B = xmp_n, and one dummy finger at each end. The second row swaps A and B, so the two rows form a checkerboard and both devices share one centroid.
- The nfet pair is one row below (w=4 l=0.15, nf=66) with the same unit pattern. Its dummies share diffusion with the pair's sources, so they are tied to tail rather than vss.
- The two coupling MIMs (27.2 um, one generator each) sit below the rows with a 4.2 um gap on the axis. The left one is flipped, so both bottom-plate metal4 strips are on the outer edges.
- The tail is five rows of one nfet generator each (w=2 l=1, nf=44, which is 42 units and a vss dummy at each end) under the MIMs. They are wired in metal1 and metal2 only, because the MIM bottom plates are metal3.
- Beside the nfet row on each side: xrs (one 0p69 strip), xrg (eight 0p35 strips) and, above them next to the pfet rows, the bypass switch (pfet_01v8_lvt, w=5 l=0.35 nf=4) in its own n-well whose guard ring is on vgn, apart from the pfet well.

## Wiring

- In each row the source/drain strips take one via1 each to three metal2 buses over the diffusion (Dn, source rail, Dp). Each unit has one gate contact on top and one below, since the generator alternates them at l under 0.26 um. m1 stubs carry each contact to one of two metal2 gate buses on its side: A uses the inner top and outer bottom buses, B the outer top and inner bottom ones.
- A metal3 strap at the right end of a row joins the A gate buses, one at the left end the B buses.
- The drain buses climb through via2 and via3 to the metal4 spines, which run from the top edge into the MIM top plates (p into xcc_n, n into xcc_p).
- The cross-coupling is four metal3 wires, one paint command each, labelled in the script's CROSS-COUPLING section: n to the xmp_p gate strap, p to the xmp_n strap, and the two MIM bottom-plate risers (gate_p, gate_n) to the xmn_p and xmn_n straps. No other path joins a gate network to its drive node, so a moved wire fails LVS. We checked this on copies of the script with the first and third wires moved.
- The gate riser also takes the top of xrs and the inner end of xrg on a metal2 bar. xrg's strips are put in series by m1 bridges at alternate ends, and its outer end reaches the switch's source bus, which ties the switch's guard ring.
- bypass runs in metal3 from the switch drains down to the bottom of xrs. pulse_b and vgn are metal2 buses along the top edge, reached from each switch on metal3.
- The tail straps (tail on the axis, vtail either side of it) run in metal3 through the gap between the MIMs. vss is a metal3 strap on each outer edge, which picks up every tail row's vss bus and a metal2 bar at the nfet row that ties the nfet, xrs and xrg guard rings. The pfet rings carry vdd and are joined in m1 between the rows.
- Unrelated metal3 must stay 1.34 um from a MIM (capm.11). This sets the gap between the MIMs and the 1.4 um between the nfet row and the MIMs.

## Checks

All checks were run from the project root on a private configuration copied from the template.

| Check | Command | Result |
|---|---|---|
| Build | `make build/layout/core_pair.gds build/layout/core_pair.spice` | GDS and merged netlist written |
| DRC | `signoff run signoff/wip_core_pair.toml --only drc,lvs,pex` | no violation (KLayout deck and Magic full rules) |
| LVS | same | 27 devices and 8 ports match |
| PEX | same | 997 fF of wiring capacitance |

The merged netlist (build/layout/core_pair.spice, from layout/extract.tcl and layout/merge.py through make) has the schematic's ports in order and 30 devices: the seven transistors with m equal to their finger count, three shorted dummy groups (pfet on vdd, m=4; nfet pair on tail, m=2; tail on vss, m=10), two MIMs and 18 resistor strips. It loads and solves an operating point in ngspice at tt.

Capacitance that the merged netlist adds, summed over the C lines touching each net:

| Net | Total | Main terms |
|---|---|---|
| p | 251.3 fF | vdd 89.9, gate_n 67.9, n 52.9, tail 28.2, vss 7.3 |
| n | 251.2 fF | vdd 90.0, gate_p 67.9, p 52.9, tail 28.0, vss 7.3 |
| gate_p | 161.9 fF | n 67.9, vss 45.3, tail 20.9, gate_n 13.5, vtail 10.5 |
| gate_n | 162.2 fF | p 67.9, vss 44.7, tail 20.6, gate_p 13.5, vtail 10.5 |
| tail | 232.2 fF | vss 86.2, vtail 48.2, p 28.2, n 28.0, gate_p 20.9, gate_n 20.6 |

- The 67.9 fF from each tank node to the far gate is Magic's metal4-over-metal3 term under the MIM, in parallel with the 1.5 pF device.
- Most of the rest on p and n is inside the pfet rows: drain strips beside source strips, and gate stubs crossing the other device's gate bus. It is far above the 20 fF that the schematic used to estimate. The tank's fixed capacitance should be re-read with this netlist.
- p and n differ by 0.1 fF in total. Their largest unequal terms are p to pulse_b (1.4 against 0.2 fF) and n to gate_n (3.9 against 2.7 fF for p to gate_p).
- The gate nodes carry about 94 fF besides the MIM's own term, against 5 fF estimated before, which lowers the share of the swing that reaches the nfet gates a little.

## Design failures

- The first DRC run had 3,856 via1 enclosure errors. A 0.26 um via1 on a 0.23 um generator strip leaves m1 short of the cut at the corners. Every via1 on a strip now comes with m1 0.26 um wide over the bus.
- A metal3 vss strap 0.35 um from the MIM plate broke the wide-metal3 spacing (met3.3d, 0.4 um). The straps now sit 0.45 um out.

## Schematic changes

- xrg_p, xrg_n (generic res_high_po, w=0.35 l=50, 50.7 kohm at tt) are now eight series res_high_po_0p35 strips of l=5.4 each, 50.7 kohm with their contacts. The old comment gave about 48 kohm.
- xrs_p, xrs_n (w=1 l=8, 2.98 kohm) are now res_high_po_0p69 with l=5.2, 2.97 kohm.
- Both values were read from an ngspice operating point at tt with 1 V across the resistor, outside the project benches.
- The WIRE LOADS section is removed.

No transistor or MIM size and no connection changed.

After the varactor's schematic was found to simulate ten times its drawn loss in the w=680 nf=136 form (doc/notes/layout.md), the pairs and the bypass switches were rewritten finger by finger as well (64 fingers of w=5, 32 of w=4, 4 of w=5, each with m and mult), with the per-finger junction areas of the merged extraction. LVS and the extracted view still match.

The bypass switches are now low-threshold pfets of l=0.35, the lvt minimum, since a plain pfet passed too little current from vgn at ss and -40 C (doc/notes/crossings.md). The switch grew by 0.64 um in x, so its strip pitch (`sw_pitch`), drain bus and gate bars follow the new length, and the cell outline is unchanged. `signoff run signoff/ring.toml` passed DRC, LVS, extraction and its ring row after the change.
