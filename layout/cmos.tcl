source layout/leaf.tcl

# DEVICE CHAINS
# Fingers in one diffusion share their strips, so a series stack or a group
# with a common source is one generator. At l under 0.26 the generator puts
# odd fingers' gate contacts below the diffusion and even ones above; a
# single finger has both. The channel side of a row is the edge given:
# facing down puts the diffusion above it. Strips and gates are listed in
# the generator's finger order, which runs right to left when sideways.
proc chain {name device w l fingers x edge facing {turns {}}} {
    global pitches
    set key $device/$w/$l
    if {$fingers == 1} {
        set pitch [expr {$l + 0.29}]   ;# one finger: each contact 0.145 from its diffusion edge
    } else {
        if {![info exists pitches($key)]} {set pitches($key) [finger_pitch $device $w $l]}
        set pitch $pitches($key)
    }
    set offset [expr {[string match *pfet* $device] ? 0.32 : 0.275}]   ;# contact centre beyond the diffusion
    set y [expr {$facing eq "down" ? $edge + $w / 2.0 : $edge - $w / 2.0}]
    place $name $device [list w $w l $l nf $fingers guard 0] $x $y
    foreach turn $turns {
        select cell $name
        $turn
        select clear
    }
    set invert [expr {"upsidedown" in $turns}]
    set step [expr {"sideways" in $turns ? -$pitch : $pitch}]
    set lo [expr {$y - $w / 2.0}]
    set hi [expr {$y + $w / 2.0}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {lappend strips [expr {$x + ($k - $fingers / 2.0) * $step}]}
    set below [expr {$lo - $offset}]
    set above [expr {$hi + $offset}]
    set gates {}
    for {set k 1} {$k <= $fingers} {incr k} {
        set gx [expr {$x + ($k - 0.5 - $fingers / 2.0) * $step}]
        if {$fingers == 1 || $l >= 0.26} {
            lappend gates [list $gx $below $above]
            if {$fingers == 1} {
                # a lone contact pad is under the metal1 minimum area, so it grows outward
                rect metal1 [expr {$gx - 0.145}] [expr {$below - 0.195}] [expr {$gx + 0.145}] [expr {$below + 0.115}]
                rect metal1 [expr {$gx - 0.145}] [expr {$above - 0.115}] [expr {$gx + 0.145}] [expr {$above + 0.195}]
            }
        } elseif {($k % 2 == 1) != $invert} {
            lappend gates [list $gx $below]
        } else {
            lappend gates [list $gx $above]
        }
    }
    return [dict create strips $strips gates $gates lo $lo hi $hi pitch $pitch]
}

proc strip_x {chain k} {lindex [dict get $chain strips] $k}
proc gate_x {chain k} {lindex [dict get $chain gates] $k 0}
proc gate_y {chain k {side 1}} {lindex [dict get $chain gates] $k $side}

# WIRING
# Metal1 risers from contacts or strip ends, metal2 tracks across them.
proc riser {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# The landings are no wider than the cut, so the two strips of a single
# finger (0.44 um apart) can both take a via on one track.
proc via12 {x y} {
    cut via1 $x $y 0.13 0.13
    cut metal1 $x $y 0.13 0.19
    cut metal2 $x $y 0.13 0.16
}

proc track {y xs {name ""}} {
    set xs [lsort -real $xs]
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    rect metal2 [expr {$x0 - 0.13}] [expr {$y - 0.16}] [expr {$x1 + 0.13}] [expr {$y + 0.16}]
    foreach x $xs {via12 $x $y}
    if {$name ne ""} {tag $name metal2 [expr {($x0 + $x1) / 2.0}] $y}
}

# One net: a riser from each pin {x y} to the track at y, and the track.
proc net {name y pins} {
    set xs {}
    foreach pin $pins {
        lassign $pin x from
        riser $x $from $y
        lappend xs $x
    }
    track $y $xs $name
}

# TAPS
# A substrate (psubdiff) or well (nsubdiff) tap under a metal1 rail.
proc tap_rail {diffusion x0 x1 y name port} {
    rect $diffusion $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect locali $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    rect metal1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.25} {set x [expr {$x + 0.48}]} {
        cut ${diffusion}cont $x $y 0.085 0.085
        cut viali $x $y 0.085 0.085
    }
    tag $name metal1 [expr {$x0 + 0.3}] $y $port
}
