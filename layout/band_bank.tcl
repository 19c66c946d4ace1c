file mkdir build/layout
load band_bank -silent
box 0um 0um 1um 1um
set perum [lindex [box values] 2]

# Base MIM side in um, one unit across the port.
set base_side 18.0

# The n half is drawn at x > 0 and the p half is its mirror image about x = 0.
# Every coordinate below is in the n half's frame, and side flips it. The
# switches, the base MIM and the inverters are drawn once, with side = 1.
set side 1

source layout/mirrored.tcl

# BUSES
# name, bottom edge, port index
buses {vss 0.5 6 vdd 2.3 5 band0 4.1 4 band1 5.9 3} 25.0 1.0

# Metal1 to metal3 stack on a resistor head whose left edge is at x.
proc head {x y0 y1 {up 1}} {
    rect metal1 [expr {$x - 0.04}] $y0 [expr {$x + 0.29}] $y1
    rect via1 [expr {$x - 0.005}] [expr {$y0 + 0.1}] [expr {$x + 0.255}] [expr {$y1 - 0.1}]
    rect metal2 [expr {$x - 0.18}] $y0 [expr {$x + 0.42}] $y1
    if {$up} {
        rect via2 [expr {$x - 0.08}] [expr {$y0 + 0.2}] [expr {$x + 0.32}] [expr {$y1 - 0.2}]
    }
}

# Contacts a guard ring segment to metal1.
proc ring {x0 y0 x1 y1} {
    rect metal1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect mcon $x0 $y0 $x1 $y1
}

# SWITCHES
# Turned so the fingers run across the axis. Even strips feed the p plate
# from the left and odd strips the n plate from the right, and the gates
# meet under the device.
proc bit_switch {name y nf} {
    set width [device nfet_01v8 $name 0 $y [list w 5 l 0.15 nf $nf] 1]
    set x0 [expr {-$width / 2.0}]
    select cell $name
    move to ${x0}um ${y}um
    select clear
    for {set k 0} {$k <= $nf} {incr k} {
        set sy [expr {$y + 0.705 + 0.48 * $k}]
        if {$k % 2 == 0} {
            rect via1 [expr {$x0 + 1.2}] $sy [expr {$x0 + 2.0}] [expr {$sy + 0.26}]
            rect metal2 [expr {$x0 - 1.5}] $sy [expr {$x0 + 2.0}] [expr {$sy + 0.26}]
        } else {
            rect via1 [expr {$x0 + 5.1}] $sy [expr {$x0 + 5.9}] [expr {$sy + 0.26}]
            rect metal2 [expr {$x0 + 5.1}] $sy [expr {$x0 + 8.6}] [expr {$sy + 0.26}]
        }
    }
    set top [expr {$y + 0.72 + 0.48 * $nf + 0.23}]
    rect metal2 [expr {$x0 - 1.5}] [expr {$y + 0.6}] [expr {$x0 - 0.5}] $top
    rect metal2 [expr {$x0 + 7.6}] [expr {$y + 0.6}] [expr {$x0 + 8.6}] $top
    set pads [expr {0.96 * ($nf / 2 - 1)}]
    rect metal1 [expr {$x0 + 0.66}] [expr {$y - 1.0}] [expr {$x0 + 0.89}] [expr {$y + 1.7 + $pads}]
    rect metal1 [expr {$x0 + 6.21}] [expr {$y - 1.0}] [expr {$x0 + 6.44}] [expr {$y + 1.22 + $pads}]
    rect metal1 [expr {$x0 + 0.66}] [expr {$y - 1.0}] [expr {$x0 + 6.44}] [expr {$y - 0.6}]
    foreach x {0.18 6.75} {
        ring [expr {$x0 + $x}] [expr {$y + 4.0}] [expr {$x0 + $x + 0.17}] [expr {$y + 5.0}]
    }
}

# One side of a bit: the MIM, its bottom plate stretched in metal3 over
# the switch spine and the bias resistor's head, and a metal4 tab above
# the MIM for the tank rail. The switch ring is tied to the resistor ring,
# which carries vss.
proc plate {bit y_cap y_res y_sw ny} {
    global side
    set s [expr {$side > 0 ? "n" : "p"}]

    device res_high_po_0p35 rb${bit}_$s 5.6 $y_res {l 20}
    device cap_mim_m3_1 c${bit}_$s 9.0 $y_cap [list w 14 l 14 ny $ny bconnect 0]
    set height [expr {$ny == 1 ? 14.4 : 31.2}]
    set bottom [expr {$ny == 1 ? $y_cap : $y_cap + 0.6}]
    set top [expr {$ny == 1 ? $y_cap + 14.4 : $y_cap + 30.6}]
    rect metal3 3.9 $bottom 9.0 $top
    if {$ny == 2} {rect metal3 9.0 [expr {$y_cap + 15.0}] 24.86 [expr {$y_cap + 16.2}]}
    rect via2 4.15 [expr {$y_sw + 0.8}] 4.95 [expr {$y_sw + 6.5}]
    mark x${bit}_$s metal3 4.0 [expr {$bottom + 1.0}] 5.0 [expr {$bottom + 2.0}]
    head 6.48 [expr {$y_res + 22.855}] [expr {$y_res + 24.96}]
    rect metal4 12.0 [expr {$y_cap + $height - 1.2}] 20.0 [expr {$y_cap + $height + 2.2}]
    rect via4 12.3 [expr {$y_cap + $height + 0.2}] 19.7 [expr {$y_cap + $height + 2.0}]

    ring 5.78 [expr {$y_res + 4.0}] 5.95 [expr {$y_res + 5.0}]
    rect metal1 3.1 [expr {$y_sw + 4.0}] 5.9 [expr {$y_sw + 5.0}]
}

# INVERTERS
# nfet at (x, y), pfet beside it; the gate lead leaves on the left and the
# output from the gap between the two.
proc inverter {name x y gate} {
    set x2 [expr {$x + 2.6}]
    device nfet_01v8 ${name}_n $x $y {w 1 l 0.15 nf 1 topc 0}
    device pfet_01v8 ${name}_p $x2 $y {w 2 l 0.15 nf 1 topc 0}

    rect metal1 [expr {$x - 0.8}] [expr {$y + 0.66}] [expr {$x2 + 1.2}] [expr {$y + 0.9}]
    rect metal1 [expr {$x - 0.8}] [expr {$y + 0.45}] [expr {$x - 0.4}] [expr {$y + 1.1}]
    rect via1 [expr {$x - 0.73}] [expr {$y + 0.6}] [expr {$x - 0.47}] [expr {$y + 0.95}]
    lead $gate [expr {$x - 0.8}] [expr {$x - 0.4}] [expr {$y + 1.1}]

    rect metal1 [expr {$x + 1.16}] [expr {$y + 1.3}] [expr {$x2 + 0.95}] [expr {$y + 1.7}]
    rect via1 [expr {$x + 2.23}] [expr {$y + 1.3}] [expr {$x + 2.49}] [expr {$y + 1.7}]

    rect via1 [expr {$x + 0.705}] [expr {$y + 1.15}] [expr {$x + 0.965}] [expr {$y + 1.95}]
    ring [expr {$x + 0.18}] [expr {$y + 1.2}] [expr {$x + 0.35}] [expr {$y + 2.6}]
    rect via1 [expr {$x + 0.135}] [expr {$y + 1.15}] [expr {$x + 0.395}] [expr {$y + 1.95}]
    rect metal2 [expr {$x + 0.1}] [expr {$y + 1.15}] [expr {$x + 1.0}] [expr {$y + 1.95}]
    lead vss [expr {$x + 0.1}] [expr {$x + 0.5}] [expr {$y + 1.95}]

    rect via1 [expr {$x2 + 1.145}] [expr {$y + 1.2}] [expr {$x2 + 1.405}] [expr {$y + 3.0}]
    ring [expr {$x2 + 1.76}] [expr {$y + 1.2}] [expr {$x2 + 1.93}] [expr {$y + 3.5}]
    rect via1 [expr {$x2 + 1.715}] [expr {$y + 1.2}] [expr {$x2 + 1.975}] [expr {$y + 3.0}]
    rect metal2 [expr {$x2 + 1.1}] [expr {$y + 1.2}] [expr {$x2 + 2.0}] [expr {$y + 3.0}]
    lead vdd [expr {$x2 + 1.6}] [expr {$x2 + 2.0}] [expr {$y + 3.0}]
}

# PLACEMENT
set inv_y 9.0
set res0_y 14.0;  set cap0_y 25.5;  set sw0_y 28.0
set res1_y 44.0;  set cap1_y 44.0;  set sw1_y 48.0
set base_y 82.0

bit_switch xsw0 $sw0_y 32
bit_switch xsw1 $sw1_y 64
inverter inv0 -16.0 $inv_y band0
inverter inv1 11.29 $inv_y band1

# BIT PLATES
foreach side {-1 1} {
    plate 0 $cap0_y $res0_y $sw0_y 1
    plate 1 $cap1_y $res1_y $sw1_y 2

    # bit0_b and bit1_b feet
    head 6.48 [expr {$res0_y + 0.86}] [expr {$res0_y + 2.965}]
    head 6.48 [expr {$res1_y + 0.86}] [expr {$res1_y + 2.965}] 0
    rect metal2 6.3 [expr {$res1_y + 1.2}] 8.4 [expr {$res1_y + 2.2}]
    rect metal2 8.0 12.0 8.4 [expr {$res1_y + 2.2}]
    rect via2 8.0 12.2 8.4 12.8

    # resistor rings to vss
    ring 7.05 [expr {$res0_y + 25.47}] 7.3 [expr {$res0_y + 25.64}]
    ring 7.05 [expr {$res1_y + 0.18}] 7.3 [expr {$res1_y + 0.35}]
    rect metal1 6.99 [expr {$res0_y + 25.41}] 7.36 [expr {$res1_y + 0.41}]
    ring 5.9 [expr {$res0_y + 0.18}] 7.3 [expr {$res0_y + 0.35}]
    rect via1 6.97 [expr {$res0_y + 0.135}] 7.23 [expr {$res0_y + 0.395}]
    lead vss 6.9 7.3 [expr {$res0_y + 0.41}]
}
set side 1

# CONTROL RUNS
rect metal3 -13.85 12.0 13.85 13.0
rect metal2 13.45 [expr {$inv_y + 1.3}] 13.85 13.0
rect via2 13.45 12.2 13.85 12.8
rect metal3 -13.85 15.3 6.9 16.5
rect metal2 -13.85 [expr {$inv_y + 1.3}] -13.45 16.5
rect via2 -13.85 15.5 -13.45 16.3
mark bit1_b metal3 -5.0 12.0 -4.0 13.0
mark bit0_b metal3 -12.0 15.3 -11.0 16.5

# switch gates: xsw0 straight down the axis, xsw1 over it in metal3
rect via1 -0.13 [expr {$sw0_y - 0.95}] 0.13 [expr {$sw0_y - 0.65}]
lead band0 -0.2 0.2 [expr {$sw0_y - 0.6}]
rect via1 -0.13 [expr {$sw1_y - 0.95}] 0.13 [expr {$sw1_y - 0.65}]
rect metal2 -0.4 [expr {$sw1_y - 1.0}] 0.4 [expr {$sw1_y - 0.6}]
rect via2 -0.3 [expr {$sw1_y - 1.0}] 0.3 [expr {$sw1_y - 0.6}]
rect metal3 -0.4 20.0 0.4 [expr {$sw1_y - 0.6}]
rect via2 0.5 20.1 0.9 20.9
rect metal3 -0.4 20.0 1.0 21.0
lead band1 0.5 0.9 21.0

# BASE MIM
# p takes the top plate through a metal4 tab on the left and n the bottom
# plate through the generator's contact strip on the right. The tabs fit
# under the rails for sides up to about 34 um, and the vias stay inside the
# rails for smaller ones.
set base_width [device cap_mim_m3_1 cbase 0 $base_y [list w $base_side l $base_side bconnect 0]]
set bx [expr {-$base_width / 2.0}]
select cell cbase
move to ${bx}um ${base_y}um
select clear
set y0 [expr {$base_y + 2.0}]
set y1 [expr {$base_y + $base_side - 1.6}]
rect metal4 -20.0 $y0 [expr {$bx + 1.0}] $y1
rect via4 -19.7 [expr {$y0 + 0.3}] [expr {min($bx - 0.3, -12.31)}] [expr {$y1 - 0.3}]
rect metal4 [expr {$bx + $base_side + 1.36}] $y0 20.0 $y1
rect via4 [expr {max($bx + $base_side + 2.3, 12.31)}] [expr {$y0 + 0.3}] 19.7 [expr {$y1 - 0.3}]

# TANK RAILS
set rail_top [expr {$base_y + $base_side + 0.4}]
foreach {side net index} {-1 p 1 1 n 2} {
    rect metal5 12.0 [expr {$cap0_y + 13.2}] 20.0 $rail_top
    mark $net metal5 12.5 [expr {$rail_top - 2.0}] 19.5 $rail_top $index
}
set side 1

select top cell
gds write build/layout/band_bank.gds
quit -noprompt
