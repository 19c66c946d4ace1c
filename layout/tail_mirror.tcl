drc off
file mkdir build/layout
cellname rename (UNNAMED) tail_mirror

# HELPERS

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Via1 on a vertical strip (metal grows north and south) or a horizontal pad.
proc via1v {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
proc via1h {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Place a generator device with its centre at x y. The generators draw about
# their own origin, so the centre of the selection box is the device centre.
proc place {device name x y params {angle 0}} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $params]
    select cell $name
    if {$angle != 0} {rotate $angle}
    set bbox [box values]
    set half_w [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 400.0}]
    set half_h [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 400.0}]
    move to [format %.3fum [expr {$x - $half_w}]] [format %.3fum [expr {$y - $half_h}]]
    select clear
}

proc label_on {name layer x0 y0 x1 y1 {port 0}} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    if {$port > 0} {port make $port}
}

# FLOORPLAN
# Transistor row at the bottom, the filter resistor above it with its strips
# running east-west, then the vtail bar on metal4 and the MIM array on top.
# The offsets from each device centre used below (strips, gate contacts, ring
# edges) are the generators' geometry for these sizes. Check them again in the
# GDS whenever a size or a generator option changes.

set row_y 4.5
set diode_x 18.26
set moff_x 35.5
set mtoff_x 100.98
set res_x 53.145
set res_y 10.9
set mim_x 66.52
set mim_y 77.2
set pitch 1.29                  ;# diode finger pitch at l=1

# DEVICES

place sky130_fd_pr__nfet_01v8 xmdiode $diode_x $row_y {w 2 l 1 nf 22 botc 0 viagb 100}
place sky130_fd_pr__nfet_01v8 xmoff $moff_x $row_y {w 4 l 0.15 nf 1 topc 0 viagl 100}
place sky130_fd_pr__nfet_01v8 xmtoff $mtoff_x $row_y {w 2 l 0.15 nf 1 topc 0 viagl 100}
place sky130_fd_pr__res_high_po_0p35 xrft $res_x $res_y {l 95 nx 5 viagr 100} 90
place sky130_fd_pr__cap_mim_m3_1 xcft $mim_x $mim_y {w 29 l 29 nx 4 ny 4}

# MIRROR DIODE
# Twenty-two fingers in one row. The end fingers are dummies with gate, source
# and drain on vss. Strips 2, 4 ... 20 are iref (drain), the others vss.

set strip0 [expr {$diode_x - 14.19}]
set iref_bar_lo [expr {$row_y + 0.2}]
set iref_bar_hi [expr {$row_y + 0.7}]
set vss_bar_lo [expr {$row_y - 1.0}]
set vss_bar_hi [expr {$row_y - 0.5}]

for {set k 0} {$k <= 22} {incr k} {
    set x [expr {$strip0 + $k * $pitch}]
    if {$k >= 2 && $k <= 20 && $k % 2 == 0} {
        via1v $x [expr {$row_y + 0.45}]
    } else {
        via1v $x [expr {$row_y - 0.75}]
    }
}
rect m2 4.45 $iref_bar_lo [expr {$strip0 + 20 * $pitch + 0.2}] $iref_bar_hi
rect m2 0.5 $vss_bar_lo [expr {$strip0 + 22 * $pitch + 0.2}] $vss_bar_hi

# gates of the twenty active fingers, tied to the drains
set gate_lo [expr {$row_y + 1.005}]
set gate_hi [expr {$row_y + 1.235}]
set gate0 [expr {$diode_x - 13.545}]
rect m1 [expr {$gate0 + $pitch - 0.48}] $gate_lo [expr {$gate0 + 20 * $pitch + 0.48}] $gate_hi
for {set j 1} {$j <= 20} {incr j} {
    set x [expr {$gate0 + $j * $pitch}]
    via1h $x [expr {$row_y + 1.12}]
    rect m2 [expr {$x - 0.13}] $iref_bar_hi [expr {$x + 0.13}] [expr {$row_y + 1.2}]
}

# dummy gates to their outer strips
set x_first [expr {$strip0 - 0.115}]
set x_last [expr {$strip0 + 22 * $pitch + 0.115}]
rect m1 $x_first [expr {$row_y + 0.8}] [expr {$x_first + 0.23}] $gate_hi
rect m1 $x_first $gate_lo [expr {$gate0 + 0.48}] $gate_hi
rect m1 [expr {$x_last - 0.23}] [expr {$row_y + 0.8}] $x_last $gate_hi
rect m1 [expr {$gate0 + 21 * $pitch - 0.48}] $gate_lo $x_last $gate_hi

# DISABLE SWITCHES
# Drain on the right strip, source on the left strip tied to the ring, gate
# taken from the bottom contact.

foreach {x drain_y} [list $moff_x [expr {$row_y + 0.45}] $mtoff_x $row_y] {
    rect m1 [expr {$x - 0.77}] [expr {$row_y - 0.8}] [expr {$x - 0.15}] [expr {$row_y + 0.8}]
    via1v [expr {$x + 0.22}] $drain_y
}
set moff_gate_y [expr {$row_y - 2.12}]
set mtoff_gate_y [expr {$row_y - 1.12}]
via1h $moff_x $moff_gate_y
via1h $mtoff_x $mtoff_gate_y

# iref from the diode to xmoff
rect m2 [expr {$strip0 + 20 * $pitch}] $iref_bar_lo [expr {$moff_x + 0.35}] $iref_bar_hi

# en_b along the bottom
rect m2 [expr {$moff_x - 0.15}] 0.3 [expr {$mtoff_x + 0.15}] 0.7
rect m2 [expr {$moff_x - 0.15}] 0.3 [expr {$moff_x + 0.15}] $moff_gate_y
rect m2 [expr {$mtoff_x - 0.15}] 0.3 [expr {$mtoff_x + 0.15}] $mtoff_gate_y

# FILTER RESISTOR
# Five strips in series, iref at the west end of the lowest strip and vtail
# at the east end of the highest.

set pad_w0 [expr {$res_x - 49.55}]
set pad_w1 [expr {$res_x - 47.445}]
set pad_e0 [expr {$res_x + 47.445}]
set pad_e1 [expr {$res_x + 49.55}]
for {set i 0} {$i < 5} {incr i} {set strip_y($i) [expr {$res_y - 1.66 + 0.83 * $i}]}

foreach {net side a b} {f1 e 0 1 f2 w 1 2 f3 e 2 3 f4 w 3 4} {
    if {$side eq "e"} {set x0 $pad_e0; set x1 $pad_e1} else {set x0 $pad_w0; set x1 $pad_w1}
    rect m1 $x0 [expr {$strip_y($a) - 0.125}] $x1 [expr {$strip_y($b) + 0.125}]
    label_on $net m1 $x0 [expr {$strip_y($a) - 0.125}] $x1 [expr {$strip_y($b) + 0.125}]
}

# iref up to the lowest strip
via1h 4.6 $strip_y(0)
rect m2 4.45 $iref_bar_lo 4.75 $strip_y(0)

# VTAIL
# One metal2 riser from xmtoff's drain past the top strip's east end to the
# metal4 bar that joins the MIM columns.

set riser_x [expr {$mtoff_x + 0.22}]
via1h $riser_x $strip_y(4)
rect m2 [expr {$riser_x - 0.15}] $row_y [expr {$riser_x + 0.15}] 14.45
via2 $riser_x 14.25
rect m3 [expr {$riser_x - 0.19}] 14.1 [expr {$riser_x + 0.19}] 15.1
via3 $riser_x 14.95
rect m4 17.0 14.0 114.5 15.5
foreach stub {-49.08 -17.02 15.04 47.1} {
    set x [expr {$mim_x + $stub}]
    rect m4 $x 15.4 [expr {$x + 0.52}] 16.1
}

# MIM BOTTOM PLATES
# The columns share one metal3 sheet, reached from the vss spine.

foreach gap {-32.66 -0.6 31.46} {
    set x [expr {$mim_x + $gap}]
    rect m3 $x [expr {$mim_y - 60.6}] [expr {$x + 1.2}] [expr {$mim_y + 60.6}]
}

# VSS
# Rail under the row, spine up the west side, and links to every guard ring.

rect m1 0 0 [expr {$mtoff_x + 1.0}] 1.2
rect m1 0 0 2.0 20.0
rect m1 [expr {$diode_x - 14.8}] 1.2 [expr {$diode_x + 14.8}] [expr {$row_y - 1.6}]
rect m1 [expr {$moff_x - 0.905}] 1.2 [expr {$moff_x - 0.675}] $row_y
rect m1 [expr {$mtoff_x - 0.905}] 1.2 [expr {$mtoff_x - 0.675}] $row_y
rect m1 0 [expr {$res_y - 2.515}] [expr {$res_x - 49.9}] [expr {$res_y - 2.285}]
via1v 1.0 [expr {($vss_bar_lo + $vss_bar_hi) / 2}]
rect m2 0.5 16.9 1.5 19.4
via1v 1.0 17.2
via2 1.0 19.0
rect m3 0 16.6 [expr {$mim_x - 63.3}] 20.0

# PORTS

label_on iref m2 4.45 7.0 4.75 7.5 1
label_on vtail m4 20.0 14.0 22.0 15.5 2
label_on en_b m2 50.0 0.3 52.0 0.7 3
label_on vss m1 0 0 2.0 1.2 4

select top cell
gds write build/layout/tail_mirror.gds
quit -noprompt
