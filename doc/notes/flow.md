# Controller flow

flow/run.sh takes the frequency counter (rtl/fcount.sv) through the kit's stock OpenROAD-flow-scripts (ORFS) on sky130hd, from RTL to a routed and filled layout. It then times the routed database at the slow and at the fast library corner, and prints three figures for the bench "flow":

| Figure | What it is |
|---|---|
| setup_slack_ns | worst setup (and recovery) slack of the two corners, 5% derate |
| hold_slack_ns | worst hold (and removal) slack of the two corners, 5% derate |
| route_violations | the detailed router's violation count |

The rows flow_setup, flow_hold and flow_routing in the locked limits judge them (slacks at least 0, violations at most 0).

## What the flow does

Everything runs from the project's root, on one core.

1. run.sh checks that its tools and inputs are there, empties build/flow and copies rtl/fcount.sv into it. The flow reads that copy, and the summary names it by its git blob, so an edit of the RTL during a run can't mix two versions.
2. `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=1 finish`, with TMPDIR=/tmp for Yosys's abc. Synthesis reads the SystemVerilog with read_slang. The flow repairs timing at both library corners (CORNERS = slow fast). Its work area stays under build/flow, which git ignores.
3. flow/post_cts.tcl runs after the clock tree (POST_CTS_TCL). It sets `::clock_tree_built`, reads the SDC again so that the port budgets count from the built tree, then repairs setup and hold, legalises the placement and checks it. The flow's own repair after the tree is off (SKIP_CTS_REPAIR_TIMING = 1).
4. flow/sta.tcl runs once for each corner, each in its own openroad session, on results/.../6_final.odb. It extracts parasitics afresh with the kit's OpenRCX rules (the maximum *.calibre rules at the slow corner, the minimum ones at the fast corner), reads flow/fcount.sdc, and fails if `check_setup -verbose` reports anything (an unclocked register, an unconstrained endpoint, a loop). It writes the paths to sta_CORNER.rpt and prints both slacks.
5. route_violations is `detailedroute__route__drc_errors` from logs/.../5_2_route.json. The script also takes the count from the last DRT-0199 line of 5_2_route.log and from the `violation type:` entries of reports/.../5_route_drc.rpt, and all three must agree.
6. The figures go to stdout. A summary goes to build/flow/flow_summary.txt, and the logs and timing reports go to $SIGNOFF_DIR (build/flow/run without it).

A missing tool, file or report section, a count that does not parse, a crash or a time-out (30 minutes for the flow, 10 for each timing session) exits non-zero without printing any figure. The flow's own `make lvs` is not used, because it fails as installed.

The bench is `flow` in signoff/blocks.toml, a command bench with no_corners, since the flow times its own library corners.

## Constraints (flow/fcount.sdc)

| Constraint | Value | Why |
|---|---|---|
| ref_clk | 20 ns (50 MHz) | the tester reference |
| div_clk | 5.0 ns (200 MHz) | the carrier over 16. 3.0 GHz / 16 is 187.5 MHz, and the period must be 5.2 ns or less. |
| clock groups | ref_clk and div_clk asynchronous | The two have no phase relation. Every crossing is synchronised (gate, Gray count) or is the counter's asynchronous clear, which is released while the counter can't move (fcount.md). |
| uncertainty | 0.20 ns setup, 0.05 ns hold | jitter and margin |
| derate | -early 0.95, -late 1.05 | 5% on-chip variation on cells and nets, at both corners |
| input delay | 4.0 ns max, 0.5 ns min, against ref_clk | a fifth of the period outside, for every data input, rst_n and start |
| output delay | 4.0 ns max, 0.0 ns min, against ref_clk | a fifth of the period outside |
| driver, load | sky130_fd_sc_hd__buf_4 on every input (clocks too), 10 fF on every output | the macro's top level and the CML-to-CMOS converter |

The port budgets use `at_mean_arrival` from /opt/signoff/sdc.tcl. Before the tree it gives `-clock ref_clk`. Once `::clock_tree_built` is set, it adds `-reference_pin` at the register nearest the mean clock arrival, so a port's budget does not shrink or grow with the tree's latency. The SDC sets propagated clocks itself once the tree is built.

Library corners: the slow one is sky130_fd_sc_hd__ss_100C_1v60 with the maximum RC rules, and the fast one is sky130_fd_sc_hd__ff_n40C_1v95 with the minimum RC rules. Both lie outside the macro's own corners (ss at 1.71 V and 85 C, ff at 1.89 V and -40 C). Synthesis maps against the platform's typical library.

## Flow settings (flow/config.mk)

| Setting | Value | Why |
|---|---|---|
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN | 35%, 1, 2 um | a square block that routes cleanly on the first pass |
| PLACE_DENSITY | 0.55 | |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog (typedef enum, automatic function) |
| ABC_CLOCK_PERIOD_IN_PS | 5000 | see the tool traps |
| ADDER_MAP_FILE | empty | see the design failures |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast | repair at both corners |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns each | The flow repairs with estimated parasitics, and sign-off extracts afresh. |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port budgets that follow the tree |
| FCOUNT_SDC | flow/fcount.sdc | The flow has unset SDC_FILE by the time POST_CTS_TCL runs. |

## Figures

Run "flow 17:54": `SIGNOFF_DIR=/tmp/flowtest sh flow/run.sh` from the project's root, 2026-12-25 17:54 UTC, OpenROAD 26Q2, Yosys 0.69. The RTL was the working-tree rtl/fcount.sv, git blob 8067df6 (over HEAD 1a8abf1, with the SETTLE change that loads the count and the flags together). Three runs of flow/run.sh on this blob (17:41, 17:45 and 17:54 UTC) gave the same figures to the last digit.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow: ss_100C_1v60, max RC | 0.371 | 0.309 |
| fast: ff_n40C_1v95, min RC | 3.491 | 0.109 |
| figure (worst of both) | 0.371 | 0.109 |

route_violations = 0. The router reached 0 at its fourth iteration (185, 79, 70, 0), and check_antennas found no net or pin violations.

The worst setup path runs from binary[2] to gray[14] at the slow corner: the incrementer's carry through five AND gates, the Gray XOR and the enable mux, 4.12 ns from clock to D. The worst hold check is the removal check from reset_sync[1] to remaining[0] at the fast corner. The flow's own final report (6_report.json, both corners in one session, with the flow's SPEF) gave 0.393 ns setup and 0.104 ns hold, within 25 ps of these figures.

| Item | Run "flow 17:54" |
|---|---|
| cells after synthesis | 540, 5,613 um2 |
| cells placed, without fill | 837: 108 registers, 396 gates of two or more inputs, 13 inverters, 80 port and repair buffers, 18 clock buffers, 6 clock inverters, 216 tap cells |
| fill cells | 1,435 |
| cell area | 7,029 um2, 44.6% of a 15,770 um2 core |
| die | 130.6 um x 130.6 um (17,066 um2) |
| wall time | 160 s (detailed routing 74 s, global routing with pin access 41 s, the two timing sessions and the rest 29 s) |
| CPU time | 151 s user, 10 s system |

![fcount routed](../img/fcount_routed.png)

doc/img/fcount_routed.png is drawn by flow/plot.py from the routed GDS of the run its title names. Only metal 1 to metal 5 and the cell boundary are shown. To make it from the project's root: `make fcount-png` (the top Makefile includes flow/flow.mk), which reruns flow/run.sh first if the RTL or a flow file is newer than the GDS.

## Design failures

- The first configuration left the platform's ADDER_MAP_FILE, which maps adders to chains of sky130_fd_sc_hd__ha_1 cells. The 16-bit incrementer of the div_clk counter became a ripple chain and missed 5.0 ns at the slow corner. Run "adder map" (build/flow/trial_adders, the same blob 8067df6, flow/config.mk with ADDER_MAP_FILE set back to the platform's cells_adders_hd.v on the command line) ended at -1.295 ns setup at the slow corner (binary[0] to gray[11]), 6.7% more area after synthesis (5,992 um2, with 43 half adders) and 914 cells placed. Repair could not close the gap (-1.25 ns after the post-tree repair). With ADDER_MAP_FILE empty, the incrementer's carry becomes a prefix of AND gates, and the slow corner meets with 0.371 ns. The fix is in the flow configuration: the constraint and the RTL are unchanged.

## Tool traps

- ORFS sets ABC_CLOCK_PERIOD_IN_PS from the first `-period` in the SDC, taken as picoseconds. sky130hd's SDC is in ns, and the first clock here is ref_clk, so abc would have aimed at 20 ps. config.mk sets 5000 (div_clk in ps).
- The flow's reports/.../4_cts_final.rpt is written before POST_CTS_TCL runs, so it shows the timing before the repair in post_cts.tcl (-1.28 ns in run "adder map", -1.25 ns after that repair). post_cts.tcl prints the worst slacks after its repair at the end of logs/.../4_1_cts.log.
- Reading the SDC a second time in POST_CTS_TCL added a second, identical set of asynchronous clock groups (group1 and group2 in 4_cts.sdc). The SDC names the groups (`-name fcount_async`), and a second read now replaces them.
- The traps of `signoff help closing` that apply here are followed: CORNERS with SLOW_LIB_FILES and FAST_LIB_FILES, HOLD_SLACK_MARGIN, and SKIP_CTS_REPAIR_TIMING with POST_CTS_TCL, which reads the SDC again under a path of its own.

## Not run

KLayout's DRC and LVS (Magic and Netgen) were not run on this layout. There was no gate-level simulation of 6_final.v and no equivalence check (EQUIVALENCE_CHECK is 0). The synchroniser flops carry no placement or MTBF constraint beyond the clock groups.
