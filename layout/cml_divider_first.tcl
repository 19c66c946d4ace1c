source layout/leaf.tcl
source layout/cml.tcl

file mkdir build/layout
divider cml_divider_first 75 2.25
quit -noprompt
