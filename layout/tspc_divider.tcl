source layout/cmos.tcl

file mkdir build/layout
load tspc_divider

# FLOOR PLAN
# Pfets above a routing channel, nfets below it, both rows with their
# diffusion edges on the channel. The generators sit on one column grid of
# the finger pitch, so the clocked gates of the two rows face each other
# across the channel and clk is two short risers.
set pitch [finger_pitch sky130_fd_pr__nfet_01v8 1 0.15]
proc col {c} {global pitch; expr {$c * $pitch}}
set y_p 1.8                ;# pfet diffusion bottom
set y_n 0                  ;# nfet diffusion top
set channel_upper [expr {$y_p - 0.62}]
set channel_lower [expr {$y_n + 0.62}]
set top_inner [expr {$y_p + 1.62}]
set top_outer [expr {$top_inner + 0.55}]
set bottom_inner [expr {$y_n - 1.575}]
set bottom_middle [expr {$bottom_inner - 0.55}]
set bottom_outer [expr {$bottom_middle - 0.55}]
set left -1.8
set right 5.8

# PFET ROW
# x s1 vdd y: xm2 (clk), xm1 (qb), xm4 (clk)
set p_stack [chain xp1 sky130_fd_pr__pfet_01v8 1 0.15 3 [col 1.5] $y_p down]
# qb vdd a: xm7 (y), xm11 (qb)
set p_pair [chain xp2 sky130_fd_pr__pfet_01v8 1 0.15 2 [col 6] $y_p down]
# vdd out: xm13
set p_buffer [chain xp3 sky130_fd_pr__pfet_01v8 4 0.15 1 [col 9.5] $y_p down]

# NFET ROW
# y s2 vss s3 qb: xm5 (x), xm6 (clk), xm9 (y), xm8 (clk)
set n_stack [chain xn1 sky130_fd_pr__nfet_01v8 1 0.15 4 [col 1] $y_n up]
# x vss a: xm3 (qb), xm10 (qb), turned so that a leaves into the channel
set n_pair [chain xn2 sky130_fd_pr__nfet_01v8 0.5 0.15 2 [col 6] $y_n up upsidedown]
# vss out: xm12
set n_buffer [chain xn3 sky130_fd_pr__nfet_01v8 2 0.15 1 [col 9.5] $y_n up]

# CHANNEL
foreach k {0 2} {riser [gate_x $p_stack $k] [gate_y $n_stack [expr {$k + 1}]] [gate_y $p_stack $k]}
track $channel_lower [list [gate_x $p_stack 0] [gate_x $p_stack 2]]
rect metal2 $left [expr {$channel_lower - 0.16}] [gate_x $p_stack 0] [expr {$channel_lower + 0.16}]
tag clk metal2 [expr {$left + 0.2}] $channel_lower 3

riser [strip_x $p_pair 2] [dict get $n_pair hi] [dict get $p_pair lo]
riser [gate_x $p_buffer 0] [gate_y $n_buffer 0 2] [gate_y $p_buffer 0]
track $channel_upper [list [strip_x $p_pair 2] [gate_x $p_buffer 0]] a

# y, qb and x cross the rows on empty columns
set y_column [col -1]
set qb_column [col 8]
set x_column [col -2]
set rail_column [col -3]
riser $y_column [expr {[dict get $n_stack hi] - 0.2}] $top_outer
riser $qb_column $bottom_middle $top_inner
riser $x_column $bottom_outer $top_inner
net y $channel_upper [list [list $y_column $channel_upper] [list [col 4] $bottom_inner] [list [gate_x $p_pair 0] [gate_y $p_pair 0]]]
net qb $channel_lower [list [list $qb_column $channel_lower] [list [gate_x $n_pair 0] [gate_y $n_pair 0]]]

# ABOVE THE PFETS
net x $top_inner [list [list $x_column $top_inner] [list [strip_x $p_stack 0] [dict get $p_stack hi]]]
net qb $top_inner [list [list $qb_column $top_inner] [list [gate_x $p_stack 1] [gate_y $p_stack 1]] \
    [list [strip_x $p_pair 0] [dict get $p_pair hi]] [list [gate_x $p_pair 1] [gate_y $p_pair 1]]]
net y $top_outer [list [list $y_column $top_outer] [list [strip_x $p_stack 3] [dict get $p_stack hi]]]

# BELOW THE NFETS
net y $bottom_inner [list [list [col 4] $bottom_inner] [list [gate_x $n_stack 2] [gate_y $n_stack 2]]]
net qb $bottom_middle [list [list $qb_column $bottom_middle] [list [strip_x $n_stack 4] [dict get $n_stack lo]] \
    [list [gate_x $n_pair 1] [gate_y $n_pair 1]]]
net x $bottom_outer [list [list $x_column $bottom_outer] [list [gate_x $n_stack 0] [gate_y $n_stack 0]] \
    [list [strip_x $n_pair 0] [dict get $n_pair lo]]]

# SUPPLIES
# A metal2 bus over each row takes the inner source strips out to a riser at
# the left edge.
set vdd_bus [expr {$y_p + 0.5}]
set vss_bus [expr {$y_n - 0.25}]
track $vdd_bus [list $rail_column [strip_x $p_stack 2] [strip_x $p_pair 1] [strip_x $p_buffer 0]]
track $vss_bus [list $rail_column [strip_x $n_stack 2] [strip_x $n_pair 1] [strip_x $n_buffer 0]]
set top_rail [expr {[gate_y $p_buffer 0 2] + 0.75}]
set bottom_rail [expr {$bottom_outer - 0.87}]
riser $rail_column $vdd_bus $top_rail
riser $rail_column $bottom_rail $vss_bus
rect nwell [expr {$left - 0.2}] [expr {$y_p - 0.6}] [expr {$right + 0.2}] [expr {$top_rail + 0.45}]
tap_rail nsubdiff $left $right $top_rail vdd 1
tap_rail psubdiff $left $right $bottom_rail vss 2

# OUTPUT
set out_x [expr {$right - 0.3}]
set out_top [expr {$y_p + 2}]
set out_bottom [expr {$y_n - 1}]
foreach {chain y} [list $p_buffer $out_top $n_buffer $out_bottom] {
    via12 [strip_x $chain 1] $y
    rect metal2 [strip_x $chain 1] [expr {$y - 0.16}] [expr {$out_x + 0.15}] [expr {$y + 0.16}]
}
rect metal2 [expr {$out_x - 0.15}] [expr {$out_bottom - 0.15}] [expr {$out_x + 0.15}] [expr {$out_top + 0.15}]
tag out metal2 $out_x [expr {($out_top + $out_bottom) / 2.0}] 4

# INTERNAL NODES
tag s1 metal1 [strip_x $p_stack 1] [expr {$y_p + 0.5}]
tag s2 metal1 [strip_x $n_stack 1] [expr {$y_n - 0.5}]
tag s3 metal1 [strip_x $n_stack 3] [expr {$y_n - 0.5}]

select top cell
gds write build/layout/tspc_divider.gds
quit -noprompt
