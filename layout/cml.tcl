# FRAME
# A latch is drawn in a frame of its own: u is x, and v runs away from the
# tail row. The master's frame points up and the slave's down, so the slave
# is the master turned over about the tail row.

proc frame {origin sign} {
    global frame
    set frame [list $origin $sign]
}

proc fy {v} {
    global frame
    lassign $frame origin sign
    expr {$origin + $sign * $v}
}

proc frect {layer u1 v1 u2 v2} {
    rect $layer $u1 [fy $v1] $u2 [fy $v2]
}

proc fbus {u1 u2 v} {
    frect metal2 $u1 [expr {$v - 0.2}] $u2 [expr {$v + 0.2}]
}

proc friser {u v1 v2} {
    frect metal3 [expr {$u - 0.15}] $v1 [expr {$u + 0.15}] $v2
}

# metal1 strip or stub to the bus at v
proc fvia1 {u v} {
    frect metal1 [expr {$u - 0.13}] [expr {$v - 0.2}] [expr {$u + 0.13}] [expr {$v + 0.2}]
    frect via1 [expr {$u - 0.13}] [expr {$v - 0.14}] [expr {$u + 0.13}] [expr {$v + 0.14}]
}

# bus at v up to a riser
proc fvia2 {u v {landing 0.22}} {
    frect metal2 [expr {$u - $landing}] [expr {$v - 0.2}] [expr {$u + $landing}] [expr {$v + 0.2}]
    frect via2 [expr {$u - 0.14}] [expr {$v - 0.14}] [expr {$u + 0.14}] [expr {$v + 0.14}]
    frect metal3 [expr {$u - 0.2}] [expr {$v - 0.2}] [expr {$u + 0.2}] [expr {$v + 0.2}]
}

proc fstack {u v} {
    stack13 $u [fy $v]
}

# guard ring sides to the vss straps
proc ring_tie {ring v strap} {
    foreach side {-1 1} {
        fvia1 [expr {$side * $ring}] $v
        fbus [expr {$side * ($ring - 0.13)}] [expr {$side * ($strap + 0.22)}] $v
        fvia2 [expr {$side * $strap}] $v
    }
}

proc ftag {name layer u v {port 0}} {
    tag $name $layer $u [fy $v] $port
}

# generator device centred on the axis
proc fplace {name device params v} {
    global frame
    set size [place $name $device $params 0 [fy $v]]
    if {[lindex $frame 1] < 0} {
        select cell $name
        upsidedown
        select clear
    }
    return $size
}

# TRANSISTOR ROWS
# An nfet row of l=0.15 fingers with a dummy at each end and one on the
# axis, so the finger count is odd. The generator then puts the gate
# contacts of fingers g and nf-1-g on the same side, and the row is its own
# mirror image. Even fingers are contacted on the side toward the tail row.

proc row {name w nf v} {
    global row_pitch
    set row_pitch [finger_pitch sky130_fd_pr__nfet_01v8 $w 0.15]
    fplace $name sky130_fd_pr__nfet_01v8 [list w $w l 0.15 nf $nf guard 1 viagl 100 viagr 100] $v
    dummy_gates $w $nf $v 0 [expr {($nf - 1) / 2}] [expr {$nf - 1}]
}

proc strip_u {k nf} {
    global row_pitch
    expr {($k - $nf / 2.0) * $row_pitch}
}

proc finger_u {g nf} {
    global row_pitch
    expr {($g + 0.5 - $nf / 2.0) * $row_pitch}
}

# -1 toward the tail row, 1 away from it
proc contact_side {g} {
    expr {$g % 2 ? 1 : -1}
}

# dummy gates to the strips beside them
proc dummy_gates {w nf v args} {
    foreach g $args {
        set side [contact_side $g]
        set u0 [expr {[strip_u $g $nf] - 0.115}]
        set u1 [expr {[strip_u [expr {$g + 1}] $nf] + 0.115}]
        frect metal1 $u0 [expr {$v + $side * ($w / 2.0 - 0.1)}] $u1 [expr {$v + $side * ($w / 2.0 + 0.39)}]
    }
}

# gate contact of finger g to the bus at bus_v
proc stub {w nf v g bus_v} {
    set u [finger_u $g $nf]
    set side [contact_side $g]
    frect metal1 [expr {$u - 0.13}] [expr {$v + $side * ($w / 2.0 + 0.16)}] [expr {$u + 0.13}] [expr {$bus_v + $side * 0.2}]
    fvia1 $u $bus_v
}

# TWIST
# Two buses trade levels at the axis. Net X runs at level p on one side and
# q on the other and crosses on a metal3 riser, net Y takes the other two
# halves through a metal2 dogleg at level m. side 1 puts X's p half on the
# left. The halves reach out to outer_p and outer_q on both sides, and
# inner is the inner edge of the nearest stub on level q. A riser and a
# dogleg do not load their nets alike, so each pair meets one twist of each
# kind over the leaf, in places that look alike.

proc twist {p m q side outer_p outer_q {inner 0.4}} {
    set y_inner [expr {min(0.4, $inner)}]
    fbus [expr {-$side * $outer_p}] 0 $p
    fbus 0 [expr {$side * $outer_q}] $q
    fbus [expr {-$side * max(0.7, $outer_q)}] [expr {-$side * $y_inner}] $q
    fbus [expr {$side * $y_inner}] [expr {$side * max(0.7, $outer_p)}] $p

    foreach v [list $p $q] {fvia2 0 $v 0.18}
    frect metal3 -0.2 $p 0.2 $q
    set a [expr {-0.55 * $side}]
    frect metal2 [expr {$a - 0.15}] $q [expr {$a + 0.15}] $m
    fbus -0.7 0.7 $m
    frect metal2 [expr {-$a - 0.15}] $m [expr {-$a + 0.15}] $p
}

# TAIL ROW
# Unit fingers (w=2 l=1) in one row, two fingers round each drain. units is
# a list of net and count; two nets alternate and are mirror images of each
# other about the axis. An odd count puts a single finger of each net at its
# end of the row, next to a dummy that is shorted to that net; otherwise the
# end dummies sit on vss. Buses over the diffusion: the first net on top,
# vss in the middle, the second net below.

proc tail_row {name units y} {
    lassign $units net_a count_a net_b count_b
    set total [expr {$count_a + ($net_b eq "" ? 0 : $count_b)}]
    set nf [expr {$total + 2}]
    set pitch [finger_pitch sky130_fd_pr__nfet_01v8 2 1]
    set nets [lrepeat [expr {$nf + 1}] vss]
    if {$count_a % 2} {
        # single fingers at the ends, drains on odd strips between them
        lset nets 0 $net_a
        lset nets 1 $net_a
        lset nets end-1 $net_b
        lset nets end $net_b
        set unit 0
        for {set k 3} {$k <= $nf - 3} {incr k 2} {
            lset nets $k [expr {$unit % 2 ? $net_a : $net_b}]
            incr unit
        }
    } else {
        set unit 0
        for {set k 2} {$k <= $nf - 2} {incr k 2} {
            lset nets $k [expr {$unit % 2 && $net_b ne "" ? $net_b : $net_a}]
            incr unit
        }
    }

    lassign [place $name sky130_fd_pr__nfet_01v8 [list w 2 l 1 nf $nf guard 1 viagl 100 viagr 100] 0 $y] hw
    set ring [expr {$hw - 0.265}]
    set x_end [expr {$nf / 2.0 * $pitch}]
    set levels [dict create $net_a [expr {$y + 0.72}] vss $y]
    if {$net_b ne ""} {dict set levels $net_b [expr {$y - 0.72}]}

    # buses
    dict for {net level} $levels {
        set reach [expr {$net eq "vss" ? $ring + 0.15 : $x_end + 0.13}]
        rect metal2 -$reach [expr {$level - 0.22}] $reach [expr {$level + 0.22}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set level [dict get $levels [lindex $nets $k]]
        strip_via [expr {($k - $nf / 2.0) * $pitch}] [expr {$level - 0.22}] [expr {$level + 0.22}]
    }
    foreach side {-1 1} {
        strip_via [expr {$side * $ring}] [expr {$y - 0.22}] [expr {$y + 0.22}]
    }

    # vbn bars over the active gates, dummy gates to their outer strips
    set first [expr {(1.5 - $nf / 2.0) * $pitch - 0.48}]
    foreach side {-1 1} {
        rect metal1 $first [expr {$y + $side * 1.16}] [expr {-$first}] [expr {$y + $side * 1.39}]
        rect metal1 [expr {-$x_end - 0.115}] [expr {$y + $side * 0.9}] [expr {-$x_end + $pitch / 2.0}] [expr {$y + $side * 1.39}]
        rect metal1 [expr {$x_end - $pitch / 2.0}] [expr {$y + $side * 0.9}] [expr {$x_end + 0.115}] [expr {$y + $side * 1.39}]
    }
    return $ring
}

# DIVIDER
# Master latch above the tail row, slave below it, both drawn by latch. The
# leaf's axis is x = 0, and the left and right halves of each latch are
# mirror images with the nets of each pair exchanged.

proc divider {cell units load_l} {
    load $cell
    set columns [dict create input 3.6 link_master 4.35 link_slave 5.1 clock 5.85 vdd 6.6 vss 7.35]
    set ring [tail_row xtail [list mtail $units stail $units] 0]

    # The left clock link (clkp) drives the master's track pair and the
    # slave's hold pair.
    frame 0 1
    lassign [latch m $columns $load_l {mp mn outp outn mtrack mhold track mtail}] rail pb ties
    frame 0 -1
    latch s $columns $load_l {outp outn mn mp strack shold hold stail}

    # links and straps across the tail row
    foreach side {-1 1} {
        set x [expr {$side * [dict get $columns clock]}]
        rect metal3 [expr {$x - 0.15}] -$pb [expr {$x + 0.15}] $pb
        set x [expr {$side * [dict get $columns vdd]}]
        rect metal3 [expr {$x - 0.2}] -$rail [expr {$x + 0.2}] $rail
        set x [expr {$side * [dict get $columns vss]}]
        rect metal3 [expr {$x - 0.2}] -$ties [expr {$x + 0.2}] $ties
    }
    foreach side {-1 1} {
        rect via2 [expr {$side * [dict get $columns vss] - 0.14}] -0.14 [expr {$side * [dict get $columns vss] + 0.14}] 0.14
    }

    # PORTS
    tag vdd metal2 0 $rail 1
    tag vss metal2 [expr {1.0 - $ring}] 0 2
    tag vbn metal1 [expr {3.0 - $ring}] 1.27 3
    tag clkp metal3 [expr {-[dict get $columns clock]}] 0 4
    tag clkn metal3 [dict get $columns clock] 0 5
    tag outp metal3 [dict get $columns link_slave] 0 6
    tag outn metal3 [expr {-[dict get $columns link_slave]}] 0 7

    select top cell
    gds write build/layout/$cell.gds
}

# One latch in the current frame. nets: the drains d1 d2 and track gates
# in1 in2 (each pair mirror images), the track and hold sources, which of
# the two the clock pair's A drains feed, and the tail. Returns the levels
# of the vdd rail, the clock row's lower gate bus and the loads.
proc latch {prefix columns load_l nets} {
    lassign $nets d1 d2 in1 in2 track hold a_feeds tail
    set role [lindex $::frame 1]
    set input_u [dict get $columns input]
    set clock_u [dict get $columns clock]
    set vdd_u [dict get $columns vdd]
    set vss_u [dict get $columns vss]
    if {$role > 0} {
        set link_u [dict get $columns link_master]
        set entry_u [dict get $columns link_slave]
    } else {
        set link_u [dict get $columns link_slave]
        set entry_u [dict get $columns link_master]
    }
    set nf 11

    # ROW C: CLOCK PAIR
    # d A A B B d A A B B d, A on the left clock link. Drains of A on
    # strips 2 and 7, of B on 4 and 9.
    set vc 6.3
    row x${prefix}clock 3 $nf $vc
    set ring [expr {0.57 - [strip_u 0 $nf]}]
    set tail_v [expr {$vc - 0.6}]
    fbus [expr {[strip_u 0 $nf] - 0.13}] [expr {[strip_u $nf $nf] + 0.13}] $tail_v
    foreach k {0 1 3 5 6 8 10 11} {fvia1 [strip_u $k $nf] $tail_v}
    foreach side {-1 1} {
        fvia2 [expr {$side * 2.4}] $tail_v
        friser [expr {$side * 2.4}] 0.72 $tail_v
        fvia2 [expr {$side * 2.4}] 0.72
    }
    ftag $tail metal2 0 $tail_v
    ring_tie $ring $vc $vss_u

    # gates, X is the master's A and the slave's B
    set p [expr {$vc + 2.45}]
    set q [expr {$vc + 3.85}]
    set pb [expr {$vc - 2.45}]
    set qb [expr {$vc - 3.85}]
    foreach {g level} [list 1 $p 3 $q 7 $q 9 $p 2 $pb 4 $qb 6 $qb 8 $pb] {
        stub 3 $nf $vc $g $level
    }
    twist $p [expr {$vc + 3.15}] $q $role [expr {$input_u + 0.22}] [expr {[finger_u 7 $nf] + 0.13}]
    twist $pb [expr {$vc - 3.15}] $qb $role [expr {$clock_u + 0.22}] [expr {[finger_u 6 $nf] + 0.13}] 0.35
    foreach side {-1 1} {
        set u [expr {$side * $input_u}]
        fvia2 $u $p
        fvia2 $u $pb
        friser $u $pb $p
        fvia2 [expr {$side * $clock_u}] $pb
    }

    # ROW T: TRACK AND HOLD PAIRS
    # Per half: track (d1, gate in1), hold (d1, gate d2), hold (d2, gate d1),
    # track (d2, gate in2), with a dummy at each end and one on the axis.
    # Strips: track 0 1 5 6 10 11, d1 2 7, hold 3 8, d2 4 9.
    set vt 18.1
    row x${prefix}latch 5 $nf $vt
    set l1 [expr {$vt + 1.35}]
    set l2 [expr {$vt + 0.45}]
    set l3 [expr {$vt - 0.45}]
    set l4 [expr {$vt - 1.35}]
    set t1 [expr {$vt + 3.45}]

    # drains and sources
    foreach {k level} [list 2 $l1 9 $l1 4 $l2 7 $l2 0 $l3 1 $l3 5 $l3 6 $l3 10 $l3 11 $l3 3 $l4 8 $l4] {
        fvia1 [strip_u $k $nf] $level
    }
    set edge [expr {[strip_u $nf $nf] + 0.13}]
    fbus -$edge $edge $l3
    fbus -$edge $edge $l4
    ftag $track metal2 [expr {0.2 - $edge}] $l3
    ftag $hold metal2 [expr {0.2 - $edge}] $l4
    ring_tie $ring [expr {$vt + 2.2}] $vss_u
    foreach side {-1 1} {
        fbus [expr {$side * 2.62}] [expr {$side * 0.8}] $l1
        fbus [expr {$side * 0.55}] [expr {$side * ($link_u + 0.22)}] $l2
    }
    if {$role > 0} {
        ftag $d1 metal2 [strip_u 2 $nf] $l1
        ftag $d2 metal2 [strip_u 9 $nf] $l1
    }

    # clock pair drains up to the sources. Every riser runs on to the track
    # bus, so the four stay mirror images whichever bus they end on.
    set a_level [expr {$a_feeds eq "track" ? $l3 : $l4}]
    set b_level [expr {$a_feeds eq "track" ? $l4 : $l3}]
    foreach {k level} [list 2 $a_level 7 $a_level 4 $b_level 9 $b_level] {
        set u [strip_u $k $nf]
        fstack $u [expr {$vc + 0.6}]
        friser $u [expr {$vc + 0.6}] [expr {$l3 + 0.2}]
        fvia2 $u $level
    }

    # track gates, X is the master's in2 and the slave's in1
    set b1 [expr {$vt - 3.45}]
    set b2 [expr {$vt - 4.85}]
    stub 5 $nf $vt 1 $t1
    stub 5 $nf $vt 9 $t1
    stub 5 $nf $vt 4 $b2
    stub 5 $nf $vt 6 $b2
    set side [expr {-$role}]
    set entry_level [expr {$role > 0 ? $b2 : $b1}]
    set reach [expr {$entry_u + 0.22}]
    if {$role > 0} {
        twist $b1 [expr {$vt - 4.15}] $b2 $side [expr {$input_u + 0.22}] $reach 0.35
    } else {
        twist $b1 [expr {$vt - 4.15}] $b2 $side $reach [expr {[finger_u 6 $nf] + 0.13}] 0.35
    }
    foreach side {-1 1} {
        set u [expr {$side * $input_u}]
        fbus [expr {$side * ($input_u + 0.22)}] [expr {[finger_u [expr {$side > 0 ? 9 : 1}] $nf] - $side * 0.13}] $t1
        fvia2 $u $t1
        fvia2 $u $b1
        friser $u $b1 $t1
        fvia2 [expr {$side * $entry_u}] $entry_level
    }

    # hold gates and drains, X is d1 in both latches
    set b3 [expr {$vt - 5.85}]
    set b4 [expr {$vt - 7.25}]
    set heads [expr {$load_l / 2.0 + 1.0}]
    lassign [measure sky130_fd_pr__res_high_po_1p41 [list l $load_l nx 2 guard 1 viagl 100 viagr 100]] load_hw load_hh
    set vr [expr {$t1 + 0.5 + $load_hh}]
    set tap [expr {$vt + 3.0}]
    foreach side {-1 1} g {3 7} low {2 8} {
        set u [finger_u $g $nf]
        frect metal1 [expr {$u - 0.13}] [expr {$vt + 2.66}] [expr {$u + 0.13}] [expr {$vr - $heads}]
        fvia1 $u $tap
        frect metal2 [expr {$u - 0.16}] $l1 [expr {$u + 0.16}] [expr {$tap + 0.2}]
        stub 5 $nf $vt $low $b4
        set u [expr {$side * 2.4}]
        fvia2 $u $l1
        fvia2 $u $b3
        friser $u $b3 $l1
        set x [expr {$side * $link_u}]
        fvia2 $x $b4
        fvia2 $x $l2
    }
    twist $b3 [expr {$vt - 6.55}] $b4 1 2.62 [expr {$link_u + 0.22}] [expr {[finger_u 8 $nf] - 0.13}]

    # links to the other latch
    set far [expr {$role > 0 ? $b1 : $b2}]
    foreach side {-1 1} {
        friser [expr {$side * $link_u}] [expr {-$far}] $l2
    }

    # LOADS
    fplace x${prefix}load sky130_fd_pr__res_high_po_1p41 [list l $load_l nx 2 guard 1 viagl 100 viagr 100] $vr
    set rail [expr {$vr + $heads}]
    frect metal2 [expr {-$vdd_u - 0.22}] [expr {$rail - 0.3}] [expr {$vdd_u + 0.22}] [expr {$rail + 0.3}]
    foreach side {-1 1} {
        frect via1 [expr {$side * 0.945 - 0.4}] [expr {$rail - 0.25}] [expr {$side * 0.945 + 0.4}] [expr {$rail + 0.25}]
        fvia2 [expr {$side * $vdd_u}] $rail
    }
    ring_tie [expr {$load_hw - 0.085}] $vr $vss_u
    return [list $rail $pb $vr]
}
