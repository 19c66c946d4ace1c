source layout/leaf.tcl
source layout/cml.tcl

file mkdir build/layout
load cml_buffer
frame 0 1

# FLOOR PLAN
# The tail row along the bottom, the input pair and its loads on the axis,
# a MIM on each side (tail on the left, ct on the right) and the centre-tap
# bias beyond the ct MIM.
set input_u 5.6          ;# inp and inn risers
set tail_u 4.32          ;# pair's tail down to the tail row
set vss_u 6.4            ;# ring ties
set load_u 1.68          ;# outn and outp up to the loads
set y_pair 7.9
set ring [tail_row xtail {tail 140 "" 0} 0]

# INPUT PAIR
# d A A B B A A B B d A A B B A A B B d, A = xm1 (outn, gate inp) and B = xm2.
# Drains: A at strips 2 6 11 15, B at 4 8 13 17. Each drain net runs on two
# twisted bus pairs over the diffusion, one with A as X and one with B, so
# outp and outn see one riser and one dogleg each.
set nf 19
row xpair 6 $nf $y_pair
set l1 [expr {$y_pair + 2.1}]
set l2 [expr {$y_pair + 0.7}]
set l3 [expr {$y_pair - 0.7}]
set l4 [expr {$y_pair - 2.1}]
foreach {k levels} [list 2 "$l1 $l4" 6 "$l1 $l4" 11 "$l2 $l3" 15 "$l2 $l3" \
                         4 "$l2 $l3" 8 "$l2 $l3" 13 "$l1 $l4" 17 "$l1 $l4"] {
    foreach level $levels {fvia1 [strip_u $k $nf] $level}
}
foreach k {0 1 3 5 7 9 10 12 14 16 18 19} {fvia1 [strip_u $k $nf] $y_pair}
set edge [expr {[strip_u $nf $nf] + 0.13}]
fbus -$edge $edge $y_pair
set wide [expr {[strip_u 17 $nf] + 0.13}]
set narrow [expr {[strip_u 15 $nf] + 0.13}]
twist $l1 [expr {$y_pair + 1.4}] $l2 1 $wide $narrow 0.59
twist $l3 [expr {$y_pair - 1.4}] $l4 1 $narrow $wide 1.55
ftag tail metal2 0 $y_pair

# gates, X is inp above the row and inn below
set p [expr {$y_pair + 3.95}]
set q [expr {$y_pair + 5.35}]
set pb [expr {$y_pair - 3.95}]
set qb [expr {$y_pair - 5.35}]
foreach {g level} [list 1 $p 5 $p 13 $p 17 $p 3 $q 7 $q 11 $q 15 $q \
                        2 $pb 6 $pb 12 $pb 16 $pb 4 $qb 8 $qb 10 $qb 14 $qb] {
    stub 6 $nf $y_pair $g $level
}
twist $p [expr {$y_pair + 4.65}] $q 1 [expr {$input_u + 0.22}] [expr {[finger_u 15 $nf] + 0.13}] [expr {[finger_u 11 $nf] - 0.13}]
twist $pb [expr {$y_pair - 4.65}] $qb -1 [expr {$input_u + 0.22}] [expr {[finger_u 14 $nf] + 0.13}] 0.35
foreach side {-1 1} {
    set u [expr {$side * $input_u}]
    fvia2 $u $p
    fvia2 $u $pb
    friser $u $pb $p
    set u [expr {$side * $tail_u}]
    fvia2 $u $y_pair
    fvia2 $u 0.72
    friser $u 0.72 $y_pair
}
ring_tie [expr {0.57 - [strip_u 0 $nf]}] $l1 $vss_u

# LOADS
# xr1 (outn) on the left strip, xr2 (outp) on the right.
set load_l 4.0
set params [list l $load_l nx 2 guard 1 viagl 100 viagr 100]
lassign [measure sky130_fd_pr__res_high_po_2p85 $params] load_hw load_hh
set y_load [expr {$q + 0.5 + $load_hh}]
place xload sky130_fd_pr__res_high_po_2p85 $params 0 $y_load
set heads [expr {$load_l / 2.0 + 1.0}]
set rail [expr {$y_load + $heads}]
foreach side {-1 1} {
    set u [expr {$side * $load_u}]
    fvia2 $u $l1
    friser $u $l1 [expr {$y_load - $heads}]
    fstack $u [expr {$y_load - $heads}]
    rect via1 [expr {$u - 0.5}] [expr {$rail - 0.3}] [expr {$u + 0.5}] [expr {$rail + 0.3}]
}
ring_tie [expr {$load_hw - 0.085}] $y_load $vss_u
foreach side {-1 1} {
    rect metal3 [expr {$side * $vss_u - 0.2}] -0.2 [expr {$side * $vss_u + 0.2}] [expr {$y_load + 0.2}]
    rect via2 [expr {$side * $vss_u - 0.14}] -0.14 [expr {$side * $vss_u + 0.14}] 0.14
}

# MIMS
# Bottom plates on vss through metal3 tabs down to the tail row's vss bus,
# top plates on metal4 from their outer edges, the bottom-plate strips
# toward the axis. Other metal3 stays 1.34 um from a MIM (capm.11).
set mim 30
lassign [measure sky130_fd_pr__cap_mim_m3_1 [list w $mim l $mim]] mim_hw mim_hh
set mim_x [expr {$vss_u + 0.2 + 1.4 + $mim_hw}]
set mim_y [expr {2.5 + $mim_hh}]
set mim_low [expr {$mim_y - $mim_hh}]
place xc2 sky130_fd_pr__cap_mim_m3_1 [list w $mim l $mim] -$mim_x $mim_y
place xc1 sky130_fd_pr__cap_mim_m3_1 [list w $mim l $mim] $mim_x $mim_y 1
set plate [expr {$mim_x + $mim_hw - 0.4}]
set outside [expr {$mim_x + $mim_hw + 2.0}]
foreach side {-1 1} {
    set x [expr {$side * ($mim_x + 10)}]
    rect metal3 [expr {$x - 1}] -0.2 [expr {$x + 1}] [expr {$mim_low + 0.5}]
    rect via2 [expr {$x - 0.8}] -0.14 [expr {$x + 0.8}] 0.14
}

# xc2's plate down to the tail row's tail bus
set x -$outside
rect metal4 [expr {$x - 0.4}] 0.45 [expr {1.0 - $plate}] [expr {$mim_low + 1.5}]
rect metal3 [expr {$x - 0.4}] 0.5 [expr {$x + 0.4}] 0.94
rect via2 [expr {$x - 0.14}] 0.58 [expr {$x + 0.14}] 0.86
rect via3 [expr {$x - 0.16}] 0.56 [expr {$x + 0.16}] 0.88

# VDD
set reach [expr {$outside + 0.6}]
rect metal2 -$reach [expr {$rail - 0.3}] $reach [expr {$rail + 0.3}]

# CENTRE-TAP BIAS
# xr3 (vdd at the bottom, ct at the top) and xr4 (enable at the bottom,
# replica at the top) stand beside xc1, xm4 above xr4, and the enable
# switch xm5 next to the tail row, where its gates meet the vbn bar.
set r3 [list l 47 guard 1 viagl 100 viagr 100]
set r4 [list l 24 guard 1 viagl 100 viagr 100]
set m4 [list w 2 l 0.15 nf 1 botc 0 guard 1 viagl 100 viagr 100]   ;# top contact only, a lone pad is under the m1 area rule
set m5 [list w 1 l 0.5 nf 10 guard 1 viagl 100 viagr 100]
set x3 [expr {$outside + 0.6}]
lassign [measure sky130_fd_pr__res_high_po_0p69 $r3] r3_hw r3_hh
set y3 [expr {2.5 + $r3_hh}]
place xr3 sky130_fd_pr__res_high_po_0p69 $r3 $x3 $y3
set x4 [expr {$x3 + 2.8}]
lassign [measure sky130_fd_pr__res_high_po_0p69 $r4] r4_hw r4_hh
set y4 [expr {2.5 + $r4_hh}]
place xr4 sky130_fd_pr__res_high_po_0p69 $r4 $x4 $y4
lassign [measure sky130_fd_pr__nfet_01v8 $m4] m4_hw m4_hh
set y_m4 [expr {$y4 + $r4_hh + 0.4 + $m4_hh}]
place xm4 sky130_fd_pr__nfet_01v8 $m4 $x4 [expr {$y_m4 + 0.155}]   ;# without its lower contact the device sits low in its box
lassign [measure sky130_fd_pr__nfet_01v8 $m5] m5_hw m5_hh
set x5 [expr {$x4 + $r4_hw + 0.4 + $m5_hw}]
set y5 [expr {2.5 + $m5_hh}]
place xm5 sky130_fd_pr__nfet_01v8 $m5 $x5 $y5

# vdd down the rail's end to xr3's lower head
set head3 [expr {47 / 2.0 + 1.0}]
set head4 [expr {24 / 2.0 + 1.0}]
rect metal2 [expr {$x3 - 0.25}] [expr {$y3 - $head3 - 0.45}] [expr {$x3 + 0.25}] $rail
cut via1 $x3 [expr {$y3 - $head3}] 0.13 0.4

# ct: xr3's upper head, xm4's drain and gate, xc1's plate
set ct_x [expr {$x4 - 1.4}]
set ct_top [expr {$y3 + $head3}]
set ct_low [expr {$mim_y + 10}]
rect metal2 [expr {$ct_x - 0.2}] [expr {$ct_low - 0.4}] [expr {$ct_x + 0.2}] [expr {$ct_top + 0.3}]
rect metal2 [expr {$x3 - 0.2}] [expr {$ct_top - 0.3}] $ct_x [expr {$ct_top + 0.3}]
cut via1 $x3 $ct_top 0.13 0.3
rect metal4 [expr {$plate - 1.0}] [expr {$ct_low - 0.5}] [expr {$ct_x + 0.4}] [expr {$ct_low + 0.5}]
cut metal3 $ct_x $ct_low 0.3 0.3
cut via2 $ct_x $ct_low 0.14 0.14
cut via3 $ct_x $ct_low 0.16 0.16
set drain [expr {$x4 + 0.22}]
rect metal1 [expr {$drain - 0.115}] [expr {$y_m4 + 0.9}] [expr {$drain + 0.115}] [expr {$y_m4 + 1.39}]
rect metal1 [expr {$x4 - 0.145}] [expr {$y_m4 + 1.16}] [expr {$drain + 0.115}] [expr {$y_m4 + 1.39}]
rect metal2 $ct_x [expr {$y_m4 + 0.3}] [expr {$drain + 0.13}] [expr {$y_m4 + 0.7}]
cut metal1 $drain [expr {$y_m4 + 0.5}] 0.13 0.2
cut via1 $drain [expr {$y_m4 + 0.5}] 0.13 0.13
tag ct metal2 $ct_x [expr {$ct_low + 1}] 6

# replica: xm4's source down to xr4's upper head
set source [expr {$x4 - 0.22}]
rect metal2 [expr {$source - 0.2}] [expr {$y4 + $head4}] [expr {$source + 0.2}] [expr {$y_m4 - 0.3}]
cut metal1 $source [expr {$y_m4 - 0.5}] 0.13 0.2
cut via1 $source [expr {$y_m4 - 0.5}] 0.13 0.13
rect metal2 [expr {$source - 0.2}] [expr {$y_m4 - 0.7}] [expr {$source + 0.2}] [expr {$y_m4 - 0.3}]
cut via1 $x4 [expr {$y4 + $head4}] 0.13 0.3
rect metal2 [expr {$source - 0.2}] [expr {$y4 + $head4 - 0.3}] [expr {$x4 + 0.2}] [expr {$y4 + $head4 + 0.3}]
tag replica metal2 $source [expr {$y_m4 - 1.5}]

# enable: xr4's lower head to xm5's drains (odd strips)
set pitch5 [finger_pitch sky130_fd_pr__nfet_01v8 1 0.5]
set d0 [expr {$y5 + 0.07}]
set d1 [expr {$y5 + 0.45}]
set s0 [expr {$y5 - 0.45}]
set s1 [expr {$y5 - 0.07}]
rect metal2 [expr {$x4 - 0.25}] [expr {$y4 - $head4 - 0.45}] [expr {$x4 + 0.25}] [expr {max($d1, $y4 - $head4 + 0.45)}]
rect metal2 [expr {$x4 - 0.2}] $d0 [expr {$x5 + 4 * $pitch5 + 0.13}] $d1
cut via1 $x4 [expr {$y4 - $head4}] 0.13 0.3
tag enable metal2 [expr {$x4 + 1}] [expr {($d0 + $d1) / 2}]
set ring5 [expr {5 * $pitch5 + 0.57}]
rect metal2 [expr {$x5 - $ring5 - 0.15}] $s0 [expr {$x5 + $ring5 + 0.15}] $s1
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$x5 + ($k - 5) * $pitch5}]
    if {$k % 2} {strip_via $x $d0 $d1} else {strip_via $x $s0 $s1}
}
foreach side {-1 1} {strip_via [expr {$x5 + $side * $ring5}] $s0 $s1}

# xm5's sources to the vss bus, its gates to the vbn bar
set x [expr {$x5 + 2 * $pitch5}]
rect metal3 [expr {$x - 0.2}] -0.2 [expr {$x + 0.2}] $s1
cut via2 $x [expr {($s0 + $s1) / 2}] 0.14 0.14
cut via2 $x 0 0.14 0.14
set gate_y [expr {$y5 - 0.775}]
rect metal1 [expr {$x5 - 4.5 * $pitch5 - 0.23}] [expr {$gate_y - 0.115}] [expr {$x5 + 4.5 * $pitch5 + 0.23}] [expr {$gate_y + 0.115}]
rect metal1 [expr {$x5 - 0.13}] 1.16 [expr {$x5 + 0.13}] $gate_y

# PORTS
tag vdd metal2 0 $rail 1
tag vss metal2 [expr {1.0 - $ring}] 0 2
tag vbn metal1 [expr {3.0 - $ring}] 1.27 3
tag inp metal3 -$input_u $y_pair 4
tag inn metal3 $input_u $y_pair 5
tag outp metal3 $load_u [expr {$y_load - $heads - 1}] 7
tag outn metal3 -$load_u [expr {$y_load - $heads - 1}] 8

select top cell
gds write build/layout/cml_buffer.gds
quit -noprompt
