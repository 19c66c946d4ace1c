# SIZES
# These may still change: edit here and in spice/core_pair.sp together.
set nfet_w 4             ;# finger width, um
set nfet_l 0.15          ;# under 0.26 the generator alternates gate contacts, as wired below
set nfet_fingers 32      ;# per side, even
set tail_w 2
set tail_l 1
set tail_count 210
set tail_rows 5          ;# tail_count / tail_rows must be even

set pfet_w 5
set pfet_l 0.15
set pfet_fingers 32      ;# per side and row, two rows

set mim_side 27.2
set rg_strips 8          ;# 0p35 strips in series, even
set rg_l 5.4
set rs_l 5.2
set sw_l 0.35             ;# bypass switch, pfet_01v8_lvt
set sw_pitch 0.64         ;# its source/drain strip pitch at that length

source layout/leaf.tcl

# Interdigitated pair row: two-finger units ABAB...AB around drains, one
# dummy finger at each end on the source rail. A drains go to the Dp bus,
# B drains to Dn; swap exchanges the units. The generator alternates gate
# contacts (even fingers on top), so each unit has one gate on each side:
# A takes the inner top and outer bottom gate buses, B the other two.
proc pair_row {name device w l fingers y swap pad_lo rail_to_ring} {
    global spine_x
    set nf [expr {2 * $fingers + 2}]
    set pitch [finger_pitch $device $w $l]
    lassign [place $name $device [list w $w l $l nf $nf guard 1 viagl 100 viagr 100] 0 $y] hw hh
    set ring [expr {$hw - 0.265}]
    set strap [expr {$ring + 0.8}]
    set w2 [expr {$w / 2.0}]
    set pad_hi [expr {$w2 + $pad_lo + 0.23}]
    set bh [expr {round(($w - 0.7) / 3.0 * 200.0) / 200.0}]
    set buses [dict create \
        Dn [list [expr {$y + $w2 - 0.05 - $bh}] [expr {$y + $w2 - 0.05}]] \
        mid [list [expr {$y - $bh / 2.0}] [expr {$y + $bh / 2.0}]] \
        Dp [list [expr {$y - $w2 + 0.05}] [expr {$y - $w2 + 0.05 + $bh}]] \
        ti [list [expr {$y + $pad_hi + 0.25}] [expr {$y + $pad_hi + 0.75}]] \
        to [list [expr {$y + $pad_hi + 1.0}] [expr {$y + $pad_hi + 1.5}]] \
        bi [list [expr {$y - $pad_hi - 0.75}] [expr {$y - $pad_hi - 0.25}]] \
        bo [list [expr {$y - $pad_hi - 1.5}] [expr {$y - $pad_hi - 1.0}]]]
    set xe [expr {$nf / 2.0 * $pitch}]

    # buses
    set dx [expr {max($xe + 0.13, $spine_x + 0.45)}]
    foreach bus {Dn Dp} {rect metal2 -$dx {*}[lindex [dict get $buses $bus] 0] $dx [lindex [dict get $buses $bus] 1]}
    set mx [expr {$rail_to_ring ? $ring + 0.15 : $xe + 0.13}]
    lassign [dict get $buses mid] m0 m1
    rect metal2 -$mx $m0 $mx $m1
    foreach bus {ti to bi bo} {
        lassign [dict get $buses $bus] g0 g1
        rect metal2 [expr {-$strap - 0.25}] $g0 [expr {$strap + 0.25}] $g1
    }

    # drains and sources
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * $pitch}]
        if {$k <= 1 || $k >= $nf - 1 || $k % 2} {
            set bus mid
        } elseif {($k % 4 == 2) != $swap} {
            set bus Dp
        } else {
            set bus Dn
        }
        strip_via $x {*}[dict get $buses $bus]
    }

    # gates
    for {set f 2} {$f < $nf} {incr f} {
        set x [expr {($f - 0.5 - $nf / 2.0) * $pitch}]
        set drain [expr {$f % 2 ? $f - 1 : $f}]
        set a [expr {($drain % 4 == 2) != $swap}]
        if {$f % 2 == 0} {
            set bus [expr {$a ? "ti" : "to"}]
            set p0 [expr {$y + $w2 + $pad_lo}]
        } else {
            set bus [expr {$a ? "bo" : "bi"}]
            set p0 [expr {$y - $w2 - $pad_lo}]
        }
        lassign [dict get $buses $bus] b0 b1
        rect metal1 [expr {$x - 0.13}] $p0 [expr {$x + 0.13}] [expr {$f % 2 ? $b0 : $b1}]
        rect via1 [expr {$x - 0.13}] [expr {$b0 + 0.06}] [expr {$x + 0.13}] [expr {$b1 - 0.06}]
    }

    # dummy gates to the rail
    rect metal1 [expr {-$xe - 0.115}] [expr {$y - $pad_hi}] [expr {-$xe + $pitch + 0.115}] [expr {$y - $w2 + 0.1}]
    rect metal1 [expr {$xe - $pitch - 0.115}] [expr {$y + $w2 - 0.1}] [expr {$xe + 0.115}] [expr {$y + $pad_hi}]

    # gate straps: A on the right, B on the left
    foreach {bus side} {ti 1 bo 1 to -1 bi -1} {
        lassign [dict get $buses $bus] b0 b1
        rect via2 [expr {$side * $strap - 0.15}] [expr {$b0 + 0.06}] [expr {$side * $strap + 0.15}] [expr {$b1 - 0.06}]
    }

    # drains up to the tank spines, p on the left
    foreach {bus side} {Dp -1 Dn 1} {
        lassign [dict get $buses $bus] b0 b1
        set x [expr {$side * $spine_x}]
        rect metal3 [expr {$x - 0.45}] $b0 [expr {$x + 0.45}] $b1
        rect via2 [expr {$x - 0.35}] [expr {$b0 + 0.06}] [expr {$x + 0.35}] [expr {$b1 - 0.06}]
        rect via3 [expr {$x - 0.35}] [expr {$b0 + 0.06}] [expr {$x + 0.35}] [expr {$b1 - 0.06}]
    }

    if {$rail_to_ring} {
        foreach side {-1 1} {
            strip_via [expr {$side * $ring}] $m0 $m1
        }
    }
    return [dict merge $buses [dict create ring $ring strap $strap hh $hh]]
}

file mkdir build/layout
load core_pair

# FLOOR PLAN
# Tank spines run down on metal4 from the top edge into the MIM top plates.
set spine_x 14.8
set mim_gap 4.2          ;# room for the tail and vtail straps between the MIMs
set y_n 0

# NFET PAIR
set nrow [pair_row xmn sky130_fd_pr__nfet_01v8 $nfet_w $nfet_l $nfet_fingers $y_n 0 0.16 0]
set n_top [lindex [dict get $nrow to] 1]
set n_bottom [lindex [dict get $nrow bo] 0]

# PFET PAIR
# Two rows with the units exchanged: a checkerboard, so both devices share
# one centroid.
set p_pad 0.205
set p_reach [expr {$pfet_w / 2.0 + $p_pad + 0.23 + 1.5}]
set y_p2 [expr {$n_top + 1.2 + $p_reach}]
set y_p1 [expr {$y_p2 + 2 * $p_reach + 0.33}]
set prow1 [pair_row xmp1 sky130_fd_pr__pfet_01v8 $pfet_w $pfet_l $pfet_fingers $y_p1 0 $p_pad 1]
set prow2 [pair_row xmp2 sky130_fd_pr__pfet_01v8 $pfet_w $pfet_l $pfet_fingers $y_p2 1 $p_pad 1]
set p_ring [dict get $prow1 ring]
set p_strap [dict get $prow1 strap]
set p_ring_y [expr {[dict get $prow1 hh] - 0.265}]

# one well and one ring tie for both rows
rect nwell [expr {-$p_ring - 0.265}] [expr {$y_p2 + $p_ring_y}] [expr {$p_ring + 0.265}] [expr {$y_p1 - $p_ring_y}]
foreach side {-1 1} {
    set x [expr {$side * $p_ring}]
    rect metal1 [expr {$x - 0.115}] [expr {$y_p2 + $p_ring_y - 0.3}] [expr {$x + 0.115}] [expr {$y_p1 - $p_ring_y + 0.3}]
}

# gate straps, A (xmp_p, gate n) right and B (xmp_n, gate p) left
rect metal3 [expr {$p_strap - 0.2}] [lindex [dict get $prow2 bo] 0] [expr {$p_strap + 0.2}] [lindex [dict get $prow1 ti] 1]
rect metal3 [expr {-$p_strap - 0.2}] [lindex [dict get $prow2 bi] 0] [expr {-$p_strap + 0.2}] [lindex [dict get $prow1 to] 1]

set n_strap [dict get $nrow strap]
rect metal3 [expr {$n_strap - 0.2}] [lindex [dict get $nrow bo] 0] [expr {$n_strap + 0.2}] [lindex [dict get $nrow ti] 1]
rect metal3 [expr {-$n_strap - 0.2}] [lindex [dict get $nrow bi] 0] [expr {-$n_strap + 0.2}] [lindex [dict get $nrow to] 1]

# GATE COUPLING
# Right MIM xcc_p (top n, bottom gate_p), left xcc_n mirrored. The bottom
# plate's metal4 strip sits on the outer edge, clear of the spines. Unrelated
# metal3 must stay 1.34 um from the MIM, which sets the gaps around it.
lassign [measure sky130_fd_pr__cap_mim_m3_1 [list w $mim_side l $mim_side]] mim_hw mim_hh
set mim_top [expr {$n_bottom - 1.4}]
set y_mim [expr {$mim_top - $mim_hh}]
set mim_x [expr {$mim_gap / 2.0 + $mim_hw}]
place xcc_p sky130_fd_pr__cap_mim_m3_1 [list w $mim_side l $mim_side] $mim_x $y_mim
place xcc_n sky130_fd_pr__cap_mim_m3_1 [list w $mim_side l $mim_side] -$mim_x $y_mim 1
set mim_outer [expr {$mim_x + $mim_hw}]

# BIAS RESISTORS AND BYPASS
# One block a side, mirrored: xrs and xrg beside the nfet row, the bypass
# switch above them in its own well on vgn. Strips number from the inside.
set riser_x [expr {$n_strap + 0.8}]
set rs_x [expr {$riser_x + 1.6}]
set rg_x [expr {$rs_x + 5.15}]
set rg_pitch 0.83
set y_res [expr {$n_bottom + $rg_l / 2.0 + 2.73}]
set sw_x [expr {$rs_x + 2.3}]
set y_sw [expr {$y_res + $rg_l / 2.0 + 2.73 + 4.35}]
set bus_pulse [expr {$y_p1 + $p_reach + 1.2}]
set bus_vgn [expr {$bus_pulse + 0.8}]
set top [expr {$bus_vgn + 0.5}]
set rs_pad [expr {$rs_l / 2.0 - 0.055}]
set y_gate [expr {$y_res + ($rs_pad + 0.1 + $rs_l / 2.0 + 2.05) / 2.0}]
set y_bypass [expr {2 * $y_res - $y_gate}]

foreach {side tag} {1 p -1 n} {
    set rx [expr {$side * $rs_x}]
    set gx [expr {$side * $rg_x}]
    set sx [expr {$side * $sw_x}]
    set qx [expr {$side * $riser_x}]
    place xrs_$tag sky130_fd_pr__res_high_po_0p69 [list l $rs_l guard 1 viagl 100 viagr 100] $rx $y_res
    lassign [place xrg_$tag sky130_fd_pr__res_high_po_0p35 [list l $rg_l nx $rg_strips guard 1 viagl 100 viagr 100] $gx $y_res] rg_hw
    lassign [place xsg_$tag sky130_fd_pr__pfet_01v8_lvt [list w 5 l $sw_l nf 4 guard 1 viagl 100 viagr 100] $sx $y_sw] sw_hw

    # xrg strips in series, gate_p end inside, vgn end outside
    set rg_pad0 [expr {$y_res + $rg_l / 2.0 - 0.055}]
    set rg_pad1 [expr {$y_res + $rg_l / 2.0 + 2.05}]
    for {set i 1} {$i < $rg_strips} {incr i} {
        set x0 [expr {$side * ($rg_x + ($i - ($rg_strips + 1) / 2.0) * $rg_pitch)}]
        set x1 [expr {$x0 + $side * $rg_pitch}]
        if {$i % 2} {
            rect metal1 [expr {$x0 - $side * 0.125}] [expr {2 * $y_res - $rg_pad1}] [expr {$x1 + $side * 0.125}] [expr {2 * $y_res - $rg_pad0}]
        } else {
            rect metal1 [expr {$x0 - $side * 0.125}] $rg_pad0 [expr {$x1 + $side * 0.125}] $rg_pad1
        }
    }
    set rg_in [expr {$side * ($rg_x - ($rg_strips - 1) / 2.0 * $rg_pitch)}]
    set rg_out [expr {$side * ($rg_x + ($rg_strips - 1) / 2.0 * $rg_pitch)}]

    # gate node: MIM bottom plate, xrs top, xrg inner end
    rect metal3 [expr {$qx - 0.2}] [expr {$mim_top - 0.3}] [expr {$qx + 0.2}] [expr {$y_gate + 0.35}]
    rect metal2 [expr {$qx - $side * 0.25}] [expr {$y_gate - 0.3}] [expr {$rg_in + $side * 0.25}] [expr {$y_gate + 0.3}]
    cut via2 $qx $y_gate 0.15 0.2
    strip_via $rx [expr {$y_gate - 0.26}] [expr {$y_gate + 0.26}]
    strip_via $rg_in [expr {$y_gate - 0.26}] [expr {$y_gate + 0.26}]
    tag gate_$tag metal3 $qx [expr {$y_gate - 2}]

    # switch drains, sources and gates
    set sw_ring [expr {$sw_hw - 0.265}]
    set s_bus0 [expr {$y_sw - 2.4}]
    set s_bus1 [expr {$y_sw - 0.3}]
    set d_bus0 [expr {$y_sw + 0.3}]
    set d_bus1 [expr {$y_sw + 2.4}]
    rect metal2 [expr {$sx - $side * ($sw_ring + 0.15)}] $s_bus0 [expr {$rg_out + $side * 0.25}] $s_bus1
    rect metal2 [expr {$sx - $side * 2.55}] $d_bus0 [expr {$sx + $side * ($sw_pitch + 0.13)}] $d_bus1
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$sx + ($k - 2) * $sw_pitch}]
        if {$k % 2} {strip_via $x $d_bus0 $d_bus1} else {strip_via $x $s_bus0 $s_bus1}
    }
    foreach x [list [expr {$sx - $sw_ring}] [expr {$sx + $sw_ring}]] {
        strip_via $x $s_bus0 $s_bus1
    }
    foreach dir {1 -1} {
        set bar [expr {1.5 * $sw_pitch + 0.155}]
        rect metal1 [expr {$sx - $bar}] [expr {$y_sw + $dir * 2.705}] [expr {$sx + $bar}] [expr {$y_sw + $dir * 2.935}]
        stack13 $sx [expr {$y_sw + $dir * 2.82}]
    }
    rect metal3 [expr {$sx - 0.2}] [expr {$y_sw - 3.04}] [expr {$sx + 0.2}] [expr {$bus_pulse + 0.5}]
    cut via2 $sx [expr {$bus_pulse + 0.25}] 0.15 0.15

    # bypass node: switch drains down to the bottom of xrs
    set bx [expr {$sx - $side * 2.3}]
    cut via2 $bx [expr {$y_sw + 1.35}] 0.15 0.2
    rect metal3 [expr {$bx - 0.2}] [expr {$y_bypass - 0.3}] [expr {$bx + 0.2}] [expr {$y_sw + 1.65}]
    stack13 $rx $y_bypass
    tag bypass_$tag metal3 $bx [expr {$y_bypass + 2}]

    # vgn: switch sources and well, xrg outer end, the vgn bus
    set vx [expr {$sx + $side * 2.3}]
    cut via2 $vx [expr {$y_sw - 1.35}] 0.15 0.2
    rect metal3 [expr {$vx - 0.2}] [expr {$y_sw - 1.65}] [expr {$vx + 0.2}] [expr {$bus_vgn + 0.5}]
    cut via2 $vx [expr {$bus_vgn + 0.25}] 0.15 0.15
    rect metal2 [expr {$rg_out - 0.25}] [expr {$y_gate - 0.3}] [expr {$rg_out + 0.25}] $s_bus1
    strip_via $rg_out [expr {$y_gate - 0.26}] [expr {$y_gate + 0.26}]
}

rect metal2 [expr {-$sw_x - 0.25}] $bus_pulse [expr {$sw_x + 0.25}] [expr {$bus_pulse + 0.5}]
rect metal2 [expr {-$sw_x - 2.55}] $bus_vgn [expr {$sw_x + 2.55}] [expr {$bus_vgn + 0.5}]

# CROSS-COUPLING
# One wire for each cross connection. No other path joins a gate network to
# its drive node, so moving one of these wires must fail LVS.
lassign [dict get $prow1 Dn] c0 c1
rect metal3 [expr {$spine_x - 0.45}] $c0 [expr {$p_strap + 0.2}] $c1   ;# n to the xmp_p gates
lassign [dict get $prow1 Dp] c0 c1
rect metal3 [expr {-$p_strap - 0.2}] $c0 [expr {-$spine_x + 0.45}] $c1 ;# p to the xmp_n gates
rect metal3 [expr {$n_strap - 0.2}] [expr {$y_n - 0.2}] [expr {$riser_x + 0.2}] [expr {$y_n + 0.2}]   ;# gate_p to the xmn_p gates
rect metal3 [expr {-$riser_x - 0.2}] [expr {$y_n - 0.2}] [expr {-$n_strap + 0.2}] [expr {$y_n + 0.2}] ;# gate_n to the xmn_n gates

# TANK SPINES
foreach side {-1 1} {
    set x [expr {$side * $spine_x}]
    rect metal4 [expr {$x - 0.75}] [expr {$mim_top - 2.5}] [expr {$x + 0.75}] $top
}

# TAIL
# Rows of unit fingers under the MIMs, wired on metal1 and metal2 only. One
# dummy finger at each end of a row, tied to vss.
set tail_nf [expr {$tail_count / $tail_rows + 2}]
set tail_pitch [finger_pitch sky130_fd_pr__nfet_01v8 $tail_w $tail_l]
set t_w2 [expr {$tail_w / 2.0}]
set t_pad [expr {$tail_l / 2.0 - 0.02}]
set t_xe [expr {$tail_nf / 2.0 * $tail_pitch}]
set tail_params [list w $tail_w l $tail_l nf $tail_nf guard 1 viagl 100 viagr 100]
lassign [measure sky130_fd_pr__nfet_01v8 $tail_params] t_hw t_hh
set row_pitch [expr {2 * $t_hh + 0.04}]   ;# ring taps 0.4 um apart
set t_ring [expr {$t_hw - 0.265}]
set vss_x [expr {max($mim_outer + 0.65, $t_ring + 0.8)}]   ;# 0.45 um from the wide MIM plate (met3.3d)
set rows {}
for {set r 0} {$r < $tail_rows} {incr r} {
    set y [expr {$y_mim + ($r - ($tail_rows - 1) / 2.0) * $row_pitch}]
    place xmt$r sky130_fd_pr__nfet_01v8 $tail_params 0 $y
    lappend rows $y

    set v0 [expr {$y - $t_w2 + 0.1}]
    set v1 [expr {$y - 0.15}]
    set d0 [expr {$y + 0.15}]
    set d1 [expr {$y + $t_w2 - 0.1}]
    rect metal2 [expr {-$vss_x - 0.2}] $v0 [expr {$vss_x + 0.2}] $v1
    rect metal2 [expr {-$t_xe - 0.13}] $d0 [expr {$t_xe + 0.13}] $d1
    for {set k 0} {$k <= $tail_nf} {incr k} {
        set x [expr {($k - $tail_nf / 2.0) * $tail_pitch}]
        if {$k % 2 || $k == 0 || $k == $tail_nf} {strip_via $x $v0 $v1} else {strip_via $x $d0 $d1}
    }
    foreach side {-1 1} {
        strip_via [expr {$side * $t_ring}] $v0 $v1
        rect via2 [expr {$side * $vss_x - 0.15}] [expr {$v0 + 0.06}] [expr {$side * $vss_x + 0.15}] [expr {$v1 - 0.06}]
    }
    rect via2 -0.15 [expr {$d0 + 0.06}] 0.15 [expr {$d1 - 0.06}]

    # vtail bar over the active gates' top contacts, dummies to vss
    set g0 [expr {$y + $t_w2 + 0.16}]
    set g1 [expr {$y + $t_w2 + 0.39}]
    set f2 [expr {(1.5 - $tail_nf / 2.0) * $tail_pitch}]
    rect metal1 [expr {$f2 - $t_pad}] $g0 [expr {-$f2 + $t_pad}] $g1
    rect metal1 [expr {-$t_xe - 0.115}] [expr {$y + $t_w2 - 0.1}] [expr {-$t_xe + $tail_pitch / 2.0}] $g1
    rect metal1 [expr {$t_xe - $tail_pitch / 2.0}] [expr {$y + $t_w2 - 0.1}] [expr {$t_xe + 0.115}] $g1
    foreach side {-1 1} {stack13 [expr {$side * 0.7}] [expr {$y + $t_w2 + 0.275}]}
}

# tail and vtail straps in the gap between the MIMs, vss straps outside
set y_low [expr {[lindex $rows 0] - $t_hh - 0.3}]
set y_vtail_top [expr {[lindex $rows end] + $t_w2 + 0.475}]
rect metal3 -0.2 [expr {[lindex $rows 0] + 0.15}] 0.2 [lindex [dict get $nrow mid] 1]
rect via2 -0.15 [expr {[lindex [dict get $nrow mid] 0] + 0.06}] 0.15 [expr {[lindex [dict get $nrow mid] 1] - 0.06}]
foreach side {-1 1} {
    rect metal3 [expr {$side * 0.52}] [expr {$y_low - 0.2}] [expr {$side * 0.88}] $y_vtail_top
}
rect metal3 -0.88 [expr {$y_low - 0.2}] 0.88 [expr {$y_low + 0.2}]

# nfet ring and resistor rings to vss
set n_ring [dict get $nrow ring]
foreach side {-1 1} {
    set x0 [expr {$side * ($n_ring - 0.15)}]
    set x1 [expr {$side * ($vss_x + 0.2)}]
    rect metal2 $x0 [expr {$y_n - 0.3}] $x1 [expr {$y_n + 0.3}]
    foreach x [list $n_ring [expr {$rs_x - 0.91}] [expr {$rs_x + 0.91}] [expr {$rg_x - $rg_hw + 0.265}] [expr {$rg_x + $rg_hw - 0.265}]] {
        strip_via [expr {$side * $x}] [expr {$y_n - 0.3}] [expr {$y_n + 0.3}]
    }
    cut via2 [expr {$side * $vss_x}] $y_n 0.15 0.24
    rect metal3 [expr {$side * $vss_x - 0.2}] [expr {[lindex $rows 0] - $t_w2 + 0.1}] [expr {$side * $vss_x + 0.2}] [expr {$y_n + 0.3}]
}

# PORTS
tag p metal4 -$spine_x [expr {$top - 0.5}] 1
tag n metal4 $spine_x [expr {$top - 0.5}] 2
tag tail metal3 0 [expr {$mim_top + 0.6}] 3
tag vtail metal3 0 $y_low 4
tag vgn metal2 0 [expr {$bus_vgn + 0.25}] 5
tag pulse_b metal2 0 [expr {$bus_pulse + 0.25}] 6
tag vdd metal2 0 $y_p1 7
tag vss metal3 $vss_x [expr {$y_n - 2}] 8

select top cell
gds write build/layout/core_pair.gds
quit -noprompt
