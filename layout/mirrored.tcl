# Drawing procedures shared by the mirrored leaves (varactor_pair, band_bank).
# The caller sets side (1 for the n half at x > 0, -1 for its mirror image
# about x = 0) and perum (database units per um); every coordinate is given in
# the n half's frame.

proc rect {layer x1 y1 x2 y2} {
    global side
    if {$side < 0} {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc mark {text layer x1 y1 x2 y2 {index 0}} {
    global side
    if {$side < 0} {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
    if {$index > 0} {port make $index}
}

# Places a generator device with its lower left corner at (x, y) and
# returns its width.
proc device {kind name x y params {turn 0}} {
    global side perum
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$kind $name \
        {*}[dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    select cell $name
    if {$turn} {clockwise 90}
    set width [expr {([lindex [box values] 2] - [lindex [box values] 0]) / double($perum)}]
    if {$side < 0} {
        sideways
        set x [expr {-$x - $width}]
    }
    move to ${x}um ${y}um
    select clear
    return $width
}

# Metal1 buses across the whole cell, each labelled as a port at its left end:
# spec lists name, bottom edge and port index; the buses run from -half_width
# to half_width and are height tall.
proc buses {spec half_width height} {
    global bus bus_height
    set bus_height $height
    foreach {net y index} $spec {
        set bus($net) $y
        set top [expr {$y + $height}]
        rect metal1 [expr {-$half_width}] $y $half_width $top
        mark $net metal1 [expr {-$half_width}] $y [expr {1.0 - $half_width}] $top $index
    }
}

# Drops an m2 lead from (x1..x2, top) onto a bus with a via.
proc lead {net x1 x2 top} {
    global bus bus_height
    set y $bus($net)
    rect metal2 $x1 $y $x2 $top
    set c [expr {($x1 + $x2) / 2.0}]
    rect via1 [expr {$c - 0.13}] [expr {$y + 0.2}] [expr {$c + 0.13}] [expr {$y + $bus_height - 0.2}]
}
