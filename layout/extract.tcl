# C-only extraction of one drawn leaf, one device a finger.
# Usage: magic -dnull -noconsole -rcfile $MAGICRC layout/extract.tcl CELL
# Reads build/layout/CELL.gds and writes build/layout/CELL.fingers.spice,
# which layout/merge.py turns into the netlist that the benches simulate.

set cell [lindex $argv end]
cd build/layout
gds read $cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell

extract all
ext2spice lvs
ext2spice cthresh 0.01
ext2spice merge none
ext2spice -o $cell.fingers.spice
quit -noprompt
