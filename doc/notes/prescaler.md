# Prescaler

The clock path reads the pick-up loop with a resistor-loaded CML buffer, which drives clk_p/clk_n and the first of two CML master-slave dividers. A symmetrical OTA-style amplifier takes the second divider's output to full CMOS levels, and two TSPC dividers finish the divide by 16. Every tail is a 1 um finger mirror of the vbn line at 10 uA a finger, so the currents follow the ring's bias reference and stop when en pulls vbn low.

| Block | Instance in the chain | Tail | Load |
|---|---|---|---|
| cml_buffer | one | 140 fingers | 500 ohm |
| cml_divider, first | `fingers=75 length=2.25` (defaults) | 75 fingers a latch | 800 ohm |
| cml_divider, second | `fingers=50 length=4.0` | 50 fingers a latch | 1.2 kohm |
| cml_to_cmos | one | 30 fingers | pfet mirrors |
| tspc_divider | two | none | inverter pair at the output |

The buffer's centre tap (ct) is held one replica Vgs above a resistor drop. The replica runs at the input pair's current density, and the ratio of the two poly resistors sets the tail voltage, so the tap follows the threshold over corners. A 1.8 pF MIM decouples the tap and a second one sits on the tail node.

The cml_divider takes two parameters for its tail fingers and load length, because the two instances run at different currents with the same 0.6 V swing. Its port list is unchanged.

## Chain

```
xbuffer vdd vss vbn inp inn ct clk_p clk_n cml_buffer
xdiv1 vdd vss vbn clk_p clk_n div1_p div1_n cml_divider
xdiv2 vdd vss vbn div1_p div1_n div2_p div2_n cml_divider fingers=50 length=4.0
xconvert vdd vss vbn en div2_p div2_n cmos4 cml_to_cmos
xtspc1 vdd vss cmos4 cmos8 tspc_divider
xtspc2 vdd vss cmos8 div_clk tspc_divider
```

## Start-up

A CML master-slave pair has a balanced equilibrium, and a perfectly symmetric netlist stays there because the clock never breaks the symmetry between the two halves. One master load resistor is therefore 3% long, so the clock moves the equilibrium and the loop leaves it. The prescaler bench starts every run from the operating point with the loop EMF starting at zero, and the dividers count correctly from the first saved period.

## Results

All figures come from the schematic, in the prescaler bench with 0.3 Vpp differential EMF, at 2.0, 2.25, 2.5, 2.75 and 3.0 GHz.

| Corner | Carrier cycles a div_clk period | clk_vpp, lowest | idd_ma |
|---|---|---|---|
| tt | 16 at every frequency | 0.677 (3.0 GHz) | 4.28 to 4.33 |
| ss_cold | 16 at every frequency | 0.774 (3.0 GHz) | 4.14 to 4.17 |
| ss_hot | 16 at every frequency | 0.681 (3.0 GHz) | 4.17 to 4.21 |
| ff_cold | 16 at every frequency | 0.742 (3.0 GHz) | 4.39 to 4.43 |

The cycle counts are the bench's own div_cycles_min and div_cycles_max over four whole div_clk periods. We also read the written waveforms at 2.0 and 3.0 GHz at all four corners with a working script outside the project. They held 16 carrier cycles in each of four div_clk periods, and over the middle half of each phase div_clk stayed above 99.9% of vdd when high and below 0.1% when low.

Current per block at tt and 2.5 GHz was taken from a working copy of the bench with each block on its own supply (schematic). That copy is not part of the project.

| Block | mA | Budget |
|---|---|---|
| cml_buffer with tap bias | 1.34 | 1.5 |
| first cml_divider | 1.45 | 1.5 |
| second cml_divider | 0.98 | 1.0 |
| cml_to_cmos | 0.48 | 0.8 |
| both tspc_divider | 0.05 | 0.3 |
| Total | 4.30 | 5.1 |

## Design failures

- The first dividers used 3 um track devices at 0.5 mA a latch. Their Vgs near 0.97 V gave a hold loop gain below 1, so the latch pair sat at its balanced point and never divided. We widened the track and hold pairs to 10 um and raised the swing to 0.6 V.
- With 0.5 nH a side of loop inductance the buffer oscillated in common mode near 6 GHz, with 0.8 Vpp on each gate. The gates, the loop inductance and the tail node's capacitance form a Colpitts. A 1.8 pF MIM on the tail node removed it.
- At ss_hot and 2 GHz the first divider raced through and div_clk came every 6 to 7 carrier cycles. The buffer gave 0.65 Vpp with 400 ohm loads, and its edges were too slow to switch the clock pair cleanly. Loads of 500 ohm fixed it at every corner and frequency.
- A plain resistor divider for the tap left the buffer tail at 0.14 V at ss_cold, because the resistors rise when cold while the pair's threshold goes up. The replica bias holds the tail at 0.31 V at ss_cold and 0.39 V at tt (operating point, schematic).

## Open points

- With en low the TSPC nodes are dynamic and float. An operating point with en low showed 19 uA in the two TSPC cells and none elsewhere.
- The hold and track sizes in cml_divider are shared by both instances, so the second divider carries more capacitance than it needs.
- Only the listed corners and nominal devices were run. The divider's start relies on the deliberate offset, and no mismatch run was made.
