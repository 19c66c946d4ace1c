# Prescaler

The clock path reads the pick-up loop with a resistor-loaded CML buffer, which drives clk_p/clk_n and the first of two CML master-slave dividers. A symmetrical OTA-style amplifier takes the second divider's output to full CMOS levels, and two TSPC dividers finish the divide by 16. Every tail repeats the mirror diode's unit (w=2 l=1, 10 uA at vbn) as copies of the kit device, so the currents follow the ring's bias reference and stop when en pulls vbn low.

| Block | Instance in the chain | Tail | Load |
|---|---|---|---|
| cml_buffer | one | 140 units | 600 ohm |
| cml_divider_first | one | 75 units a latch | 800 ohm |
| cml_divider_second | one | 50 units a latch | 1.2 kohm |
| cml_to_cmos | one | 30 units | pfet mirrors |
| tspc_divider | two | none | inverter pair at the output |

The buffer's centre tap (ct) is held one replica Vgs above a resistor drop. The replica runs at the input pair's current density, and the ratio of the two poly resistors sets the tail voltage, so the tap follows the threshold over corners. A 1.8 pF MIM decouples the tap and a second one sits on the tail node.

The two dividers run at different currents with the same 0.6 V swing. They were one cml_divider with the tail units and the load length as parameters until the path was drawn. A drawn leaf has one layout, so they are now two subcircuits without parameters, drawn by one procedure (doc/notes/layout_cml_divider.md). Every block of the path is drawn, and the benches simulate the merged extraction of each leaf.

## Chain

```
xbuffer vdd vss vbn inp inn ct clk_p clk_n cml_buffer
xdiv1 vdd vss vbn clk_p clk_n div1_p div1_n cml_divider_first
xdiv2 vdd vss vbn div1_p div1_n div2_p div2_n cml_divider_second
xconvert vdd vss vbn en div2_p div2_n cmos4 cml_to_cmos
xtspc1 vdd vss cmos4 cmos8 tspc_divider
xtspc2 vdd vss cmos8 div_clk tspc_divider
```

## Start-up

A CML master-slave pair has a balanced equilibrium, and a symmetric clock does not move it off that state. The divider's loads are matched, so the benches break the tie: the prescaler and system benches inject 20 fC (a 20 ps triangle of 2 mA peak, from 10 to 30 ps) into the master node mp of each divider at the start of every run. The prescaler bench starts every run from the operating point with the loop EMF starting at zero, and the dividers count correctly from the first saved period.

Until this change one master load resistor (xr2) was 3% long to break the symmetry inside the netlist. A product netlist carries no deliberate imbalance, so the kick moved to the benches. In one check at tt with the kick removed, the matched netlist also divided by 16 at every frequency. The kick keeps the start from resting on numerical noise.

## Results on the schematic

The figures in this section come from the schematic with its estimated wire loads, before the path was drawn, in the prescaler bench with 0.3 Vpp differential EMF, at 2.0, 2.25, 2.5, 2.75 and 3.0 GHz, with the w=2 l=1 tail units, matched loads and the start kick (`signoff sim signoff/belcross.toml prescaler --corner CORNER`).

| Corner | divide_count | div_high_pct, lowest | div_low_pct, highest | clk_vpp, lowest | idd_ma |
|---|---|---|---|---|---|
| tt | 16 in every period | 100 | 0 | 0.686 | 4.34 to 4.39 |
| ss_cold | 16 in every period | 99.99 | 0 | 0.786 | 4.21 to 4.25 |
| ff_cold | 16 in every period | 100 | 0 | 0.752 (3.0 GHz) | 4.44 to 4.48 |

divide_count and the two levels come from scripts/edges.py on the written waveforms: carrier cycles in each whole div_clk period, and div_clk over the middle half of each phase as a percentage of vdd. The bench's own div_cycles_min and div_cycles_max gave 16 at every frequency and corner. ss_hot has not been run since the change. Before it, ss_hot gave 16 cycles at every frequency, clk_vpp 0.681 and 4.17 to 4.21 mA.

Each block draws through its own 0 V meter in the bench, which prints buffer_ma, div1_ma, div2_ma, convert_ma and tspc_ma at every frequency. At tt:

| Block | Design | Before (mA) | After (mA) | Budget |
|---|---|---|---|---|
| cml_buffer with tap bias | 1.4 tail and about 0.03 tap | 1.345 | 1.371 | 1.5 |
| first cml_divider | 1.5 | 1.446 to 1.447 | 1.465 to 1.466 | 1.5 |
| second cml_divider | 1.0 | 0.978 to 0.980 | 0.989 to 0.990 | 1.0 |
| cml_to_cmos | 0.3 tail plus its output mirrors | 0.471 to 0.494 | 0.476 to 0.499 | 0.8 |
| both tspc_divider | none | 0.041 to 0.062 | 0.042 to 0.062 | 0.3 |
| Total (idd_ma) | | 4.28 to 4.33 | 4.34 to 4.39 | 5.1 |

Before is the w=N nf=N tails against the bench's old w=20 l=0.5 nf=20 diode, after is the repeated units against 20 copies of the w=2 l=1 unit, which is the diode drawn in tail_mirror. The old bench diode was a device of the same kind as the old tails, so the bench showed them near their design values although they did not share the ring's unit.

A working deck outside the project read the sink currents alone at tt and 2.5 GHz (schematic): cml_buffer 1.344 mA (4.0% under 1.4), first divider 1.466 mA (2.3% under 1.5), second divider 0.989 mA (1.1% under 1.0), cml_to_cmos 0.294 mA (2.0% under 0.3). Each tail sits at a lower Vds than the diode, the likely cause of the shortfall. In the bench at ss_cold the four blocks drew 1.338, 1.428 to 1.430, 0.969 to 0.971 and 0.435 to 0.455 mA, and at ff_cold 1.393, 1.492, 1.004 and 0.508 to 0.530 mA.

## Design failures

- The first dividers used 3 um track devices at 0.5 mA a latch. Their Vgs near 0.97 V gave a hold loop gain below 1, so the latch pair sat at its balanced point and never divided. We widened the track and hold pairs to 10 um and raised the swing to 0.6 V.
- With 0.5 nH a side of loop inductance the buffer oscillated in common mode near 6 GHz, with 0.8 Vpp on each gate. The gates, the loop inductance and the tail node's capacitance form a Colpitts. A 1.8 pF MIM on the tail node removed it.
- At ss_hot and 2 GHz the first divider raced through and div_clk came every 6 to 7 carrier cycles. The buffer gave 0.65 Vpp with 400 ohm loads, and its edges were too slow to switch the clock pair cleanly. Loads of 500 ohm fixed it at every corner and frequency.
- At the crossing of slow, hot transistors with low-R passives (ss, 1.71 V, 85 C, res and cap low; make crossings, schematic of the clock path) the first divider stopped following 3.0 GHz: div_clk gave 4 rising edges in 84 carrier cycles, and the first divider's output was 0.4 Vpp of carrier feedthrough. The buffer's loads, then 473 ohm (l=2.9, read from an operating point at tt), fall 15% with the low-R corner, and the clock's swing and edges with them. Longer divider loads made it worse (the race at 2 GHz came back), and a sweep of the buffer's load length in scratch copies of the prescaler deck showed the window: at that crossing 3.35 um raced at 2 GHz, while 3.5, 4.0 and 4.4 um divided by 16 at all five frequencies; 3.35 and 3.7 um also divided by 16 at 2.0 and 3.0 GHz at tt, ss_cold, ss_hot, ff_cold and fast, hot, high-R, and 4.4 um at ss_cold and at fast with high-R (cold) and low-R (hot) passives. The loads are now l=4.0, about 600 ohm. With them the prescaler bench gives 16 cycles in every period, div_clk 99.99 to 100% high and at most 0.01% low, at all four corners and all five crossings (`signoff sim benches/long.toml prescaler --corner C`, one run each); clk_vpp is lowest at ff_hot_lv, 0.650 V.
- A plain resistor divider for the tap left the buffer tail at 0.14 V at ss_cold, because the resistors rise when cold while the pair's threshold goes up. The replica bias holds the tail at 0.31 V at ss_cold and 0.39 V at tt (operating point, schematic).

## Open points

- With en low the TSPC nodes are dynamic and float. An operating point with en low showed 19 uA in the two TSPC cells and none elsewhere.
- The hold and track sizes are the same in both dividers, so the second divider carries more capacitance than it needs.
- Only the listed corners and nominal devices were run, and no mismatch run was made.
- The buffer's enable switch (xm5) is still one w=10 l=0.5 device on vbn. It works in triode and sets no current, so it was left as it is.
