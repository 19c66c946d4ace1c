# fcount constraints, read by the flow (flow/config.mk) and by the final timing
# (flow/sta.tcl). Times in ns, capacitance in pF, as in sky130_fd_sc_hd's Liberty.

current_design fcount

# Port budgets count from the mean clock arrival at the registers once the tree
# is built, and from the ideal edge before it (signoff help timing).
source /opt/signoff/sdc.tcl

# CLOCKS
# ref_clk: the tester reference, 50 MHz.
# div_clk: the carrier over 16. 3.0 GHz over 16 is 187.5 MHz; 5.0 ns (200 MHz)
# leaves margin above it.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name div_clk -period 5.0 [get_ports div_clk]

# div_clk runs from the VCO and ref_clk from the tester, with no phase relation.
# Every crossing is synchronised in the RTL (gate, Gray count) or is the
# counter's asynchronous clear, released while the counter cannot move
# (doc/notes/fcount.md).
set_clock_groups -name fcount_async -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on-chip variation on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Every input is driven by a buffer of drive 4; div_clk comes from the
# CML-to-CMOS converter, ref_clk and the data from the macro's top level.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Ports of the ref_clk domain: a fifth of the period outside on each side.
set ref_inputs [get_ports {rst_n start window[*] limit_low[*] limit_high[*]}]
set ref_outputs [all_outputs]
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 4.0 $ref_inputs
set_input_delay {*}$outside -min 0.5 $ref_inputs
set_output_delay {*}$outside -max 4.0 $ref_outputs
set_output_delay {*}$outside -min 0.0 $ref_outputs
