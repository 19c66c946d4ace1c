proc um {v} {format %.3fum [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y hw hh} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Via1 on a vertical metal1 strip, widened to hold the cut over the bus.
proc strip_via {x b0 b1} {
    rect metal1 [expr {$x - 0.13}] $b0 [expr {$x + 0.13}] $b1
    rect via1 [expr {$x - 0.13}] [expr {$b0 + 0.06}] [expr {$x + 0.13}] [expr {$b1 - 0.06}]
}

# Via stack from metal1 up to metal3 on a small landing.
proc stack13 {x y} {
    cut metal1 $x $y 0.19 0.13
    cut metal2 $x $y 0.22 0.22
    cut via1 $x $y 0.13 0.13
    cut via2 $x $y 0.14 0.14
    cut metal3 $x $y 0.2 0.2
}

proc tag {name layer x y {port 0}} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$port} {port make $port}
}

# Place a generator device centred on x, y and return its half extents.
proc place {name device params x y {flip 0}} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $params]
    select cell $name
    if {$flip} {sideways}
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 400.0}]
    set dy [expr {$y - ($y1 + $y2) / 400.0}]
    if {$dx >= 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    if {$dy >= 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
    select clear
    return [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
}

proc measure {device params} {
    set size [place probe $device $params 0 0]
    select cell probe
    delete
    return $size
}

proc finger_pitch {device w l} {
    set a [lindex [measure $device [list w $w l $l nf 2 guard 0]] 0]
    set b [lindex [measure $device [list w $w l $l nf 4 guard 0]] 0]
    return [expr {round(($b - $a) * 200.0) / 200.0}]
}
