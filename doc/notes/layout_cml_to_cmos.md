# cml_to_cmos layout

cml_to_cmos holds the input pair with its tail, the two pfet mirrors and the enable and output logic that turn the second divider's CML output into a CMOS clock. It is drawn by layout/cml_to_cmos.tcl, which places the kit's generators and wires them in Magic, with the row and wiring procedures shared with tspc_divider in layout/cmos.tcl. The cell is 44.0 x 13.4 um (590 um2). The width is the tail row's. Above the tail, the pair sits on the axis (x = 0) with the logic to its left, and the two mirrors sit above the pair, across a routing channel. The db half of the pair and its mirror are the mirror image of the da half.

| Port | Order | Layer | Description |
|---|---|---|---|
| vdd | 1 | metal1 | supply, n-tap rail along the top edge |
| vss | 2 | metal1 | ground, substrate tap rail along the bottom edge |
| vbn | 3 | metal1 | tail bias, bar over the tail row's upper gate contacts |
| en | 4 | metal1 | high enables the converter, low holds out and amp low |
| inp | 5 | metal1 | pair input, riser left of the pair |
| inn | 6 | metal1 | pair input, riser right of the pair |
| out | 7 | metal1 | CMOS output, riser beside the output NOR |

The internal nets carry labels of their schematic names: tail, da, db, amp, nd, enb, ab and np.

## Placement

- The tail is one nfet generator of 32 fingers (w=2 l=1): the 30 units and a dummy at each end. Odd strips and both end strips are vss, the even ones tail.
- The pair is one nfet generator of six fingers (w=2 l=0.15): dummy, xm1, xm1, xm2, xm2, dummy. Each device is one two-finger unit around its own drain strip (da, db), so the strips run tail, tail, da, tail, db, tail, tail and xm2 is the mirror image of xm1 about the axis. With two fingers a device, this is the only order in which the two devices are mirror images and share their source strips. The dummies share diffusion with tail, so all their terminals are on tail.
- The mirrors are one pfet generator of eight fingers (w=2) a side: xm6 (two fingers), xm4 (four), xm6 (two) on the left, and xm7, xm5, xm7 on the right, flipped sideways. The diode is in the middle of each row. Even strips are vdd, strips 1 and 7 the output (amp, nd), 3 and 5 the diode drain (da, db).
- The logic runs in two rows on the channel, pfets above and nfets below, more than 6 um left of the axis: the en inverter (xm11, xm10), the output NOR (xm15 and xm16 in series over xm17 and xm18), the amp inverter (xm14, xm13), the idle pull-down xm12 and the nd mirror (xm8, xm9). The series pfets, the NOR's nfets and the nd mirror are one generator each, so np and the shared sources need no wiring.

## Wiring

- The pair's gate contacts alternate above and below the diffusion (the generator does this at l under 0.26), so xm1 has one contact on each side and so has xm2. inp takes a metal2 track above and one below the pair, both from x = -0.11 to -2.0 um, joined by a metal1 riser at x = -2.0. inn has the same tracks mirrored. Only the short metal1 stubs from the contacts to the tracks differ between the two sides.
- da leaves its strip on a metal2 bar to x = -2.6 and climbs on metal3 to the left mirror's lowest bus, and db mirrors it. The tail strips share a metal2 bus over the pair, which drops on metal3 at x = 0 to the tail row's drain bus.
- Each mirror row has three metal2 buses over its diffusion: gate net low, output in the middle, vdd on top. Metal1 bars join the gate contacts above and below the row and meet at a riser on the inner end, which takes the diode drain bus as well.
- amp leaves the left mirror's output bus on metal2 towards the logic. nd must reach xm8 and xm9 on the same side, so it climbs from the right mirror's output bus to metal3 and crosses above both mirrors, 0.9 um above their diffusion and clear of the pair's tracks.
- In the logic every net crosses the channel on a metal1 riser, either gate contact to gate contact (en, ab, amp) or in an empty column between the devices (enb, out, ab, amp), with metal2 stubs over the diffusion to the strips. enb also runs metal2 tracks above the pfets and below the nfets to the NOR's outer contacts and to xm12. xm8 and xm9 have their two gate contacts and the nd drain joined in metal1 around the end of the row.
- vbn is a metal1 bar over the upper gate contacts of the 30 units. The dummies' gates are tied to their outer vss strips.
- vss runs in a metal2 bus over the tail row, which reaches the bottom rail at both ends. The logic's nfet sources drop to that bus on metal3. The pfet sources reach the top rail on metal1 risers beside each mirror and right of the logic.

## Checks

All checks were run from the project root on a private configuration (build/scratch/cmos.toml) that lists this cell and tspc_divider with their schematic, layout and extracted netlist.

| Check | Command | Result |
|---|---|---|
| Build | `make build/layout/cml_to_cmos.gds build/layout/cml_to_cmos.spice` | GDS and merged netlist written |
| DRC | `signoff run build/scratch/cmos.toml --only drc,lvs,pex` | no violation (KLayout deck and Magic full rules) |
| LVS | same | 18 devices and 7 ports match |
| PEX | same | 98.2 fF of wiring capacitance |

Magic writes 65 devices, one a finger. The merged netlist has 20 lines: the 18 transistors, the pair's dummies (m=2, every terminal on tail) and the tail's dummies (m=2, every terminal on vss).

Capacitance that the merged netlist adds, summed over the C lines touching each net (extracted layout, same run):

| Net | Total (fF) | Main terms (fF) |
|---|---|---|
| inp | 1.790 | tail 0.574, vss 0.444, da 0.390, inn 0.173, vbn 0.135 |
| inn | 1.781 | tail 0.573, vss 0.481, db 0.373, inp 0.173, vbn 0.139 |
| da | 6.21 | vdd 3.49, tail 0.91, amp 0.59, inp 0.39, vss 0.36 |
| db | 6.21 | vdd 3.50, tail 0.93, nd 0.70, vss 0.43, inn 0.37 |
| tail | 17.9 | vss 9.27, vbn 5.29, db 0.93, da 0.91 |
| amp | 5.24 | vdd 2.71, vss 1.20, da 0.59, ab 0.22, nd 0.22 |
| nd | 5.85 | vdd 2.74, vss 1.78, db 0.70, amp 0.22 |
| enb | 3.44 | vss 1.35, vdd 1.06, en 0.22, out 0.21, amp 0.20 |
| out | 2.42 | vss 0.86, vdd 0.47, np 0.47, ab 0.30 |

- inp and inn differ by 0.009 fF. Their largest unequal terms are the coupling to vss (0.444 against 0.481 fF) and to their own drain (0.390 against 0.373 fF), which follow from the contacts lying on opposite sides of the two devices.
- The da and db totals match within 0.01 fF, although db alone couples to nd (0.70 fF), because nd's metal3 starts on the right mirror. da has amp (0.59 fF) in its place.
- tail and vbn are mostly the long tail row.
- The removed wire loads estimated 3 fF on each of inp, inn, da, db and amp, 2 fF on nd and 4 fF on out, all to vss. The drawn mirror nodes carry two to three times that, mostly to vdd, while inp, inn and out carry less.

## Function

The prescaler bench ran on a second private configuration (build/scratch/cmossim.toml: cml_buffer and both cml_dividers as schematics, cml_to_cmos and tspc_divider extracted, `[spice] init = ["set enable_noisy_r"]`), with `signoff sim build/scratch/cmossim.toml prescaler --corner C`, and again with `--schematic`, one run each. The schematic runs are of the schematics without their wire loads. Ranges are over the five frequencies from 2.0 to 3.0 GHz.

| Corner | View | divide_count | div_high_pct, lowest | div_low_pct, highest | convert_ma | tspc_ma | idd_ma |
|---|---|---|---|---|---|---|---|
| tt | extracted | 16 in every period | 99.99 | 0.01 | 0.480 to 0.504 | 0.048 to 0.071 | 4.34 to 4.39 |
| tt | schematic | 16 in every period | 100 | 0.01 | 0.464 to 0.481 | 0.036 to 0.051 | 4.32 to 4.35 |
| ss_hot | extracted | 16 in every period | 99.99 | 0.01 | 0.461 to 0.484 | 0.045 to 0.068 | 4.23 to 4.27 |
| ss_hot | schematic | 16 in every period | 99.99 | 0.01 | 0.446 to 0.463 | 0.033 to 0.049 | 4.20 to 4.23 |
| ff_cold | extracted | 16 in every period | 99.99 | 0.01 | 0.511 to 0.534 | 0.050 to 0.073 | 4.45 to 4.49 |
| ff_cold | schematic | 16 in every period | 100 | 0.01 | 0.496 to 0.512 | 0.038 to 0.053 | 4.42 to 4.45 |

The bench's div_cycles_min and div_cycles_max gave 16 in every run. The extracted cells draw 15 to 23 uA more in the converter and 12 to 20 uA more in the two TSPC cells than the schematics. We take this to be switching current into the added capacitance, but did not separate it from the changed junction areas. ss_cold was not run.

## Design failures

- The first DRC run found the diffusions of xm13 and xm12 0.23 um apart (difftap.3, 0.27 um). xm12 moved half a column right, and the amp column and the nd mirror moved with it.
- The pair's dummy gates were first tied to the outer strip by one metal1 rectangle that overlapped the next strip by 0.02 um and left slivers under 0.14 um (m1.1). Each tie is now a strip extension from the contact's outer edge and a bar at the contact's height.
- The tail's lower gate contacts sat 0.23 um from the substrate tap (licon.9 with psdm.5a, 0.235 um, 64 errors in Magic). The bottom rail moved down 0.16 um.

## Schematic changes

- The WIRE LOADS section is removed, since the extraction now supplies the wire loads. LVS refuses the schematic while it holds those capacitors.

No device size or connection changed. xm1 and xm2 (w=4 nf=2) and the four mirror devices (w=8 nf=4) keep their multi-finger form in the schematic. LVS matches them to the drawn fingers of w=2, and the extracted netlist writes them as w=2 with m set to the finger count.
