source layout/leaf.tcl
source layout/cml.tcl

file mkdir build/layout
divider cml_divider_second 50 4.0
quit -noprompt
