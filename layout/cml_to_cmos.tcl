source layout/cmos.tcl

file mkdir build/layout
load cml_to_cmos

# FLOOR PLAN
# The tail row along the bottom sets the width. Above it the input pair sits
# on the axis, x = 0, with the enable and output logic to its left; both
# have their diffusion tops on y_n. The pfet mirrors and the logic's pfets
# have their bottoms on y_p, across a routing channel. The db half of the
# pair and its mirror are the mirror image of the da half.
set pitch [finger_pitch sky130_fd_pr__nfet_01v8 2 0.15]
set y_n 0
set y_p 1.8
set channel [expr {$y_n + 0.6}]
set pair_bottom [expr {$y_n - 2.6}]
set y_tail [expr {$pair_bottom - 1.88}]
set half_width 21.8
set logic_x -14.66
proc col {c} {global logic_x pitch; expr {$logic_x + $c * $pitch}}

proc via23 {x y} {
    cut via2 $x $y 0.14 0.14
    cut metal2 $x $y 0.22 0.22
    cut metal3 $x $y 0.2 0.2
}

# Metal3 from one metal2 point straight up or down to another.
proc drop {x y0 y1} {
    via23 $x $y0
    via23 $x $y1
    rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

proc band {x0 x1 y} {
    rect metal2 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.2}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.2}]
}

# INPUT PAIR
# Strips: tail, tail, da, tail, db, tail, tail. Fingers: dummy, xm1, xm1,
# xm2, xm2, dummy. The generator alternates gate contacts, so each device
# has one above and one below; the dummies take the outer ones onto tail.
set pair [chain xpair sky130_fd_pr__nfet_01v8 2 0.15 6 0 $y_n up]
set upper_band [expr {$y_n - 0.5}]
set lower_band [expr {$y_n - 1.5}]
foreach k {0 1 3 5 6} {strip_via [strip_x $pair $k] [expr {$lower_band - 0.2}] [expr {$lower_band + 0.2}]}
band [strip_x $pair 0] [strip_x $pair 6] $lower_band
tag tail metal2 0 $lower_band
foreach {strip finger end} [list 0 0 [dict get $pair lo] 6 5 [dict get $pair hi]] {
    set x [strip_x $pair $strip]
    set y [gate_y $pair $finger]
    set outward [expr {$y > $end ? 1 : -1}]
    rect metal1 [expr {$x - 0.115}] [expr {$y + $outward * 0.115}] [expr {$x + 0.115}] [expr {$end - $outward * 0.1}]
    rect metal1 $x [expr {$y - 0.115}] [gate_x $pair $finger] [expr {$y + 0.115}]
}

# gate tracks above and below, mirrored, joined on the outside
set gate_reach 2.0
foreach {side name top bottom port} {-1 inp 1 2 5 1 inn 3 4 6} {
    set outer [expr {$side * $gate_reach}]
    foreach {finger y} [list $top $channel $bottom $pair_bottom] {
        riser [gate_x $pair $finger] [gate_y $pair $finger] $y
        via12 [gate_x $pair $finger] $y
        rect metal2 [expr {$side * 0.11}] [expr {$y - 0.16}] [expr {$outer + $side * 0.13}] [expr {$y + 0.16}]
        via12 $outer $y
    }
    riser $outer $pair_bottom $channel
    tag $name metal1 $outer $upper_band $port
}

# drains out sideways to the metal3 risers of the mirrors
set drain_reach 2.6
foreach {side strip name} {-1 2 da 1 4 db} {
    set x [strip_x $pair $strip]
    strip_via $x [expr {$upper_band - 0.2}] [expr {$upper_band + 0.2}]
    band $x [expr {$side * $drain_reach}] $upper_band
    drop [expr {$side * $drain_reach}] $upper_band [expr {$y_p + 0.35}]
    tag $name metal2 [expr {$x + $side * 0.5}] $upper_band
}

# TAIL
# 30 units and a vss dummy at each end. Odd strips and both end strips are
# vss, the even ones tail.
set tail [chain xtail sky130_fd_pr__nfet_01v8 2 1 32 0 [expr {$y_tail + 1}] up]
set tail_band [expr {$y_tail + 0.5}]
set vss_band [expr {$y_tail - 0.5}]
for {set k 0} {$k <= 32} {incr k} {
    set y [expr {($k % 2 || $k == 0 || $k == 32) ? $vss_band : $tail_band}]
    strip_via [strip_x $tail $k] [expr {$y - 0.2}] [expr {$y + 0.2}]
}
set vss_x [expr {$half_width - 0.5}]
band -$vss_x $vss_x $vss_band
band [strip_x $tail 2] [strip_x $tail 30] $tail_band
drop 0 $lower_band $tail_band

# vbn bar over the active gates' upper contacts, dummy gates to their outer strips
set pad_y [gate_y $tail 0 2]
rect metal1 [expr {[gate_x $tail 1] - 0.48}] [expr {$pad_y - 0.115}] [expr {[gate_x $tail 30] + 0.48}] [expr {$pad_y + 0.115}]
tag vbn metal1 [gate_x $tail 15] $pad_y 3
foreach {strip finger} {0 0 32 31} {
    set x [strip_x $tail $strip]
    set inward [expr {[gate_x $tail $finger] > $x ? 1 : -1}]
    rect metal1 [expr {$x - $inward * 0.115}] [expr {$y_tail + 0.9}] [expr {$x + $inward * 0.45}] [expr {$pad_y + 0.115}]
}

# MIRRORS
# One row a side: xm6 | xm4 | xm6 on da, xm7 | xm5 | xm7 on db, the diode in
# the middle. Even strips are vdd, strips 1 and 7 the output, 3 and 5 the
# diode drain. Three buses cross the diffusion: gate net low, output in the
# middle, vdd on top.
set mirror_x 3.0
set gate_band [expr {$y_p + 0.35}]
set output_band [expr {$y_p + 1.0}]
set vdd_band [expr {$y_p + 1.65}]
set link_x 0.6
set supply_x 5.4
set rail_top [expr {$y_p + 4.3}]
set rail_bottom [expr {$y_tail - 2.0}]   ;# the tail's lower gate contacts need 0.235 um to the tap
foreach {side name turns output} {-1 xmirror_a {} amp 1 xmirror_b sideways nd} {
    set mirror [chain $name sky130_fd_pr__pfet_01v8 2 0.15 8 [expr {$side * $mirror_x}] $y_p down $turns]
    for {set k 0} {$k <= 8} {incr k} {
        if {$k % 2 == 0} {set y $vdd_band} elseif {$k == 1 || $k == 7} {set y $output_band} else {set y $gate_band}
        strip_via [strip_x $mirror $k] [expr {$y - 0.2}] [expr {$y + 0.2}]
    }
    band [expr {$side * $supply_x}] [strip_x $mirror 8] $vdd_band
    band [strip_x $mirror 1] [strip_x $mirror 7] $output_band
    band [strip_x $mirror 3] [expr {$side * $link_x}] $gate_band
    tag $output metal2 [strip_x $mirror 4] $output_band

    # gate bars on both rows of contacts, tied to the diode drains at the inner end
    foreach first {0 1} {
        set y [gate_y $mirror $first]
        rect metal1 [expr {[gate_x $mirror $first] + $side * 0.145}] [expr {$y - 0.115}] \
            [expr {$side * ($link_x + 0.13)}] [expr {$y + 0.115}]
    }
    riser [expr {$side * $link_x}] [expr {[gate_y $mirror 0] - 0.115}] [expr {[gate_y $mirror 1] + 0.115}]
    via12 [expr {$side * $link_x}] $gate_band

    via12 [expr {$side * $supply_x}] $vdd_band
    riser [expr {$side * $supply_x}] $vdd_band $rail_top
}

# nd crosses over the mirrors on metal3 to xm8 and xm9
set nd_x [col 17.5]
set nd_y [expr {$y_p + 2.9}]
via23 3.9 $output_band
rect metal3 3.7 $output_band 4.1 [expr {$nd_y + 0.2}]
rect metal3 [expr {$nd_x - 0.2}] [expr {$nd_y - 0.2}] 4.1 [expr {$nd_y + 0.2}]
rect metal3 [expr {$nd_x - 0.2}] [expr {$y_n - 1.0}] [expr {$nd_x + 0.2}] [expr {$nd_y + 0.2}]
stack13 $nd_x [expr {$y_n - 1.0}]

# LOGIC
# en inverter, the output NOR (out = ab nor enb), the amp inverter, the idle
# pull-down xm12 and the nd mirror. Columns between the devices carry the
# nets across the channel on metal1.
set xm11 [chain xm11 sky130_fd_pr__pfet_01v8 1 0.15 1 [col 0.5] $y_p down]
set xm10 [chain xm10 sky130_fd_pr__nfet_01v8 0.5 0.15 1 [col 0.5] $y_n up]
# out np vdd: xm16 (ab), xm15 (enb)
set nor_p [chain xnor_p sky130_fd_pr__pfet_01v8 3 0.15 2 [col 5] $y_p down]
# out vss out: xm17 (ab), xm18 (enb)
set nor_n [chain xnor_n sky130_fd_pr__nfet_01v8 1 0.15 2 [col 5] $y_n up upsidedown]
set xm14 [chain xm14 sky130_fd_pr__pfet_01v8 2 0.15 1 [col 9] $y_p down]
set xm13 [chain xm13 sky130_fd_pr__nfet_01v8 1 0.15 1 [col 9] $y_n up]
set xm12 [chain xm12 sky130_fd_pr__nfet_01v8 0.5 0.15 1 [col 11.5] $y_n up]
# amp vss nd: xm9, xm8
set nd_mirror [chain xnd_mirror sky130_fd_pr__nfet_01v8 2 0.15 2 [col 15.5] $y_n up upsidedown]

set p_low [expr {$y_p + 0.25}]
set p_high [expr {$y_p + 0.77}]
set n_high [expr {$y_n - 0.25}]
set n_low [expr {$y_n - 0.77}]
set far_top [expr {$y_p + 3.62}]
set far_bottom [expr {$y_n - 1.75}]

# en and enb
riser [col 0.5] [gate_y $xm10 0 2] [gate_y $xm11 0]
tag en metal1 [col 0.5] $channel 4
riser [col -1] $far_bottom $far_top
track $p_high [list [col -1] [strip_x $xm11 0]]
track $n_high [list [col -1] [strip_x $xm10 0]]
net enb $far_top [list [list [col -1] $far_top] [list [gate_x $nor_p 1] [gate_y $nor_p 1]]]
net enb $far_bottom [list [list [col -1] $far_bottom] [list [gate_x $nor_n 1] [gate_y $nor_n 1]] \
    [list [gate_x $xm12 0] [gate_y $xm12 0]]]

# out
riser [col 3] $n_low $p_high
track $p_high [list [col 3] [strip_x $nor_p 0]]
track $n_low [list [col 3] [strip_x $nor_n 0] [strip_x $nor_n 2]]
tag out metal1 [col 3] $channel 7
tag np metal1 [strip_x $nor_p 1] [expr {$y_p + 1.5}]

# ab
riser [col 4.5] [gate_y $nor_n 0] [gate_y $nor_p 0]
riser [col 7.5] $n_low $p_high
track $p_high [list [col 7.5] [strip_x $xm14 0]]
track $n_low [list [col 7.5] [strip_x $xm13 0]]
track $channel [list [col 4.5] [col 7.5]] ab

# amp, with the mirror's output bus brought out to its column
riser [col 9] [gate_y $xm13 0 2] [gate_y $xm14 0]
riser [col 13] $n_high $output_band
track $n_high [list [strip_x $xm12 1] [col 13] [strip_x $nd_mirror 0]]
track $channel [list [col 9] [col 13]]
band [col 13] [expr {-$mirror_x}] $output_band
via12 [col 13] $output_band

# nd: both gate contacts and the drain joined around the end of the row
set top_pad [gate_y $nd_mirror 0]
set bottom_pad [gate_y $nd_mirror 1]
rect metal1 [expr {[gate_x $nd_mirror 0] - 0.145}] [expr {$top_pad - 0.115}] [expr {$nd_x + 0.13}] [expr {$top_pad + 0.115}]
rect metal1 [expr {[gate_x $nd_mirror 1] - 0.145}] [expr {$bottom_pad - 0.115}] [expr {$nd_x + 0.13}] [expr {$bottom_pad + 0.115}]
riser $nd_x [expr {$bottom_pad - 0.115}] [expr {$top_pad + 0.115}]
riser [strip_x $nd_mirror 2] [expr {$y_n - 0.3}] $top_pad

# SUPPLIES
set vdd_x [col 10.5]
track $p_low [list [strip_x $xm11 1] [strip_x $nor_p 2] [strip_x $xm14 1] $vdd_x]
riser $vdd_x $p_low $rail_top
track $n_high [list [strip_x $xm10 1] [strip_x $nor_n 1] [strip_x $xm13 1] [strip_x $xm12 0]]
drop [col 2] $n_high $vss_band
stack13 [strip_x $nd_mirror 1] [expr {$y_n - 1.0}]
drop [strip_x $nd_mirror 1] [expr {$y_n - 1.0}] $vss_band
foreach side {-1 1} {
    via12 [expr {$side * $vss_x}] $vss_band
    riser [expr {$side * $vss_x}] $rail_bottom $vss_band
}
rect nwell [expr {-$half_width - 0.2}] [expr {$y_p - 0.6}] [expr {$half_width + 0.2}] [expr {$rail_top + 0.45}]
tap_rail nsubdiff -$half_width $half_width $rail_top vdd 1
tap_rail psubdiff -$half_width $half_width $rail_bottom vss 2

select top cell
gds write build/layout/cml_to_cmos.gds
quit -noprompt
