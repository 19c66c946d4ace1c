file mkdir build/layout
load varactor_pair -silent
box 0um 0um 1um 1um
set perum [lindex [box values] 2]

# The n half is drawn at x > 0 and the p half is its mirror image about x = 0.
# Every coordinate below is in the n half's frame, and side flips it.
set side 1

source layout/mirrored.tcl


# DEVICE ORIGINS
set cap_x 1.0;   set cap_y 14.0
set var_x 20.0;  set var_y 50.0
set bias_x 50.0; set bias_y 30.0
set ser_x 6.0;   set ser_y 31.0
set sw_x 6.0;    set sw_y 20.5

# BUSES
# name, bottom edge, port index
buses {vss 0.5 7 vdd 2.5 6 vch 4.5 4 pulse_b 6.5 5 vtune 8.5 3} 61.5 1.2

proc half {tank chan index} {
    global side cap_x cap_y var_x var_y bias_x bias_y ser_x ser_y sw_x sw_y
    set s [expr {$side > 0 ? "n" : "p"}]

    # COUPLING MIM
    # 3 x 2 units of 27.3 um, 9.04 pF. The bottom plates are joined in
    # metal3 into one channel plate over the devices below. Via2 is not
    # allowed under capm, so the devices reach the plate in the gaps
    # between units. The top plates meet in a header above the array.
    device cap_mim_m3_1 cc_$s $cap_x $cap_y {w 27.3 l 27.3 nx 2 ny 3 bconnect 0}
    set x0 $cap_x; set y0 $cap_y
    rect metal3 [expr {$x0 + 29.16}] [expr {$y0 + 0.6}] [expr {$x0 + 30.36}] [expr {$y0 + 86.1}]
    foreach gap {28.3 57.2} {
        rect metal3 $x0 [expr {$y0 + $gap}] [expr {$x0 + 59.52}] [expr {$y0 + $gap + 1.2}]
    }
    foreach plate {1.0 31.36} {
        rect metal4 [expr {$x0 + $plate}] [expr {$y0 + 85.705}] [expr {$x0 + $plate + 25.7}] [expr {$y0 + 86.7}]
    }
    rect metal4 [expr {$x0 + 0.395}] [expr {$y0 + 86.7}] [expr {$x0 + 57.665}] [expr {$y0 + 90.7}]
    rect via4 [expr {$x0 + 0.9}] [expr {$y0 + 87.2}] [expr {$x0 + 57.2}] [expr {$y0 + 90.2}]
    rect metal5 [expr {$x0 + 0.395}] [expr {$y0 + 86.7}] [expr {$x0 + 57.665}] [expr {$y0 + 90.7}]
    mark $tank metal5 [expr {$x0 + 0.5}] [expr {$y0 + 87.0}] [expr {$x0 + 3.5}] [expr {$y0 + 90.4}] $index

    # VARACTOR
    # 34 fingers by 4 rows. Gate bars run in the contact rows to a spine
    # on the left, and a metal2 plate over the fingers carries the channel.
    device pfet_01v8 mv_$s $var_x $var_y {w 5 l 0.35 nf 34 m 4}
    set x0 $var_x; set y0 $var_y

    # gate bars and spine
    set bars {0.66 0.89 24.84 25.07}
    for {set k 0} {$k < 3} {incr k} {
        lappend bars [expr {6.3 + 6.18 * $k}] [expr {7.07 + 6.18 * $k}]
    }
    foreach {b0 b1} $bars {
        rect metal1 [expr {$x0 - 1.0}] [expr {$y0 + $b0}] [expr {$x0 + 22.43}] [expr {$y0 + $b1}]
    }
    rect metal1 [expr {$x0 - 1.0}] 8.5 [expr {$x0 - 0.4}] [expr {$y0 + 25.07}]

    # channel plate, one via per strip and row
    rect metal2 [expr {$x0 + 0.65}] [expr {$y0 + 0.6}] [expr {$x0 + 22.735}] [expr {$y0 + 25.13}]
    for {set k 0} {$k < 4} {incr k} {
        for {set i 0} {$i < 35} {incr i} {
            set sx [expr {$x0 + 0.705 + 0.64 * $i}]
            rect via1 $sx [expr {$y0 + 1.2 + 6.18 * $k}] [expr {$sx + 0.26}] [expr {$y0 + 6.0 + 6.18 * $k}]
        }
    }
    rect via2 [expr {$cap_x + 27.7}] [expr {$y0 + 0.7}] [expr {$cap_x + 30.36}] [expr {$y0 + 25.0}]
    mark $chan metal2 [expr {$x0 + 1.0}] [expr {$y0 + 1.2}] [expr {$x0 + 2.0}] [expr {$y0 + 2.0}]

    # well ring to vdd
    rect metal1 [expr {$x0 + 23.02}] [expr {$y0 + 2.0}] [expr {$x0 + 23.31}] [expr {$y0 + 23.0}]
    rect mcon [expr {$x0 + 23.08}] [expr {$y0 + 2.2}] [expr {$x0 + 23.25}] [expr {$y0 + 22.8}]
    rect via1 [expr {$x0 + 23.035}] [expr {$y0 + 2.2}] [expr {$x0 + 23.295}] [expr {$y0 + 4.0}]
    rect metal2 [expr {$x0 + 23.035}] [expr {$y0 + 2.2}] [expr {$x0 + 24.0}] [expr {$y0 + 4.0}]
    lead vdd [expr {$x0 + 23.6}] [expr {$x0 + 24.0}] [expr {$y0 + 4.0}]

    # CHANNEL BIAS
    # Seven 0.35 um strips in series, bridged at alternate ends. vch enters
    # at the first strip's foot, and the last strip's head climbs to a row gap.
    set strips 7
    set pitch 0.83
    device res_high_po_0p35 rv_$s $bias_x $bias_y [list l 34.35 nx $strips]
    set x0 $bias_x; set y0 $bias_y
    for {set k 0} {$k < $strips - 1} {incr k} {
        set bx [expr {$x0 + 0.88 + $pitch * $k}]
        if {$k % 2 == 0} {
            rect metal1 $bx [expr {$y0 + 37.205}] [expr {$bx + 1.08}] [expr {$y0 + 39.31}]
        } else {
            rect metal1 $bx [expr {$y0 + 0.86}] [expr {$bx + 1.08}] [expr {$y0 + 2.965}]
        }
    }
    rect metal1 [expr {$x0 + 0.84}] [expr {$y0 + 0.86}] [expr {$x0 + 1.17}] [expr {$y0 + 2.965}]
    rect via1 [expr {$x0 + 0.875}] [expr {$y0 + 1.0}] [expr {$x0 + 1.135}] [expr {$y0 + 2.8}]
    lead vch [expr {$x0 + 0.8}] [expr {$x0 + 1.2}] [expr {$y0 + 2.8}]
    set hx [expr {$x0 + $pitch * ($strips - 1)}]
    rect metal1 [expr {$hx + 0.84}] [expr {$y0 + 37.205}] [expr {$hx + 1.17}] [expr {$y0 + 39.31}]
    rect via1 [expr {$hx + 0.875}] [expr {$y0 + 37.35}] [expr {$hx + 1.135}] [expr {$y0 + 39.15}]
    rect metal2 [expr {$hx + 0.64}] [expr {$y0 + 37.25}] [expr {$hx + 1.84}] [expr {$cap_y + 58.6}]
    rect via2 [expr {$hx + 0.74}] [expr {$cap_y + 57.2}] [expr {$hx + 1.74}] [expr {$cap_y + 58.4}]
    rect metal1 [expr {$x0 + 0.5}] [expr {$y0 + 0.12}] [expr {$x0 + 3.2}] [expr {$y0 + 0.41}]
    rect mcon [expr {$x0 + 0.6}] [expr {$y0 + 0.18}] [expr {$x0 + 3.1}] [expr {$y0 + 0.35}]
    rect via1 [expr {$x0 + 2.47}] [expr {$y0 + 0.135}] [expr {$x0 + 2.73}] [expr {$y0 + 0.395}]
    lead vss [expr {$x0 + 2.4}] [expr {$x0 + 2.8}] [expr {$y0 + 0.41}]

    # BYPASS RESISTOR
    device res_high_po_1p41 rs_$s $ser_x $ser_y {l 5.65}
    set x0 $ser_x; set y0 $ser_y
    rect via1 [expr {$x0 + 1.0}] [expr {$y0 + 8.7}] [expr {$x0 + 2.07}] [expr {$y0 + 10.4}]
    rect metal2 [expr {$x0 + 0.85}] [expr {$y0 + 8.5}] [expr {$x0 + 2.3}] [expr {$cap_y + 29.7}]
    rect via2 [expr {$x0 + 1.0}] [expr {$cap_y + 28.3}] [expr {$x0 + 2.1}] [expr {$cap_y + 29.5}]
    rect via1 [expr {$x0 + 1.0}] [expr {$y0 + 1.0}] [expr {$x0 + 2.07}] [expr {$y0 + 2.8}]
    rect metal2 [expr {$x0 + 0.85}] [expr {$y0 + 0.86}] [expr {$x0 + 2.3}] [expr {$y0 + 2.97}]
    rect metal1 [expr {$x0 + 2.66}] [expr {$y0 + 3.5}] [expr {$x0 + 2.95}] [expr {$y0 + 8.0}]
    rect mcon [expr {$x0 + 2.72}] [expr {$y0 + 3.6}] [expr {$x0 + 2.89}] [expr {$y0 + 7.9}]
    rect via1 [expr {$x0 + 2.675}] [expr {$y0 + 4.0}] [expr {$x0 + 2.935}] [expr {$y0 + 5.0}]
    rect metal2 [expr {$x0 + 2.6}] [expr {$y0 + 4.0}] [expr {$x0 + 5.0}] [expr {$y0 + 5.0}]
    lead vss [expr {$x0 + 4.6}] [expr {$x0 + 5.0}] [expr {$y0 + 5.0}]

    # BYPASS SWITCH
    # Gate contacts alternate ends at l = 0.15, so both gate bars meet at
    # a spine outside the well.
    device pfet_01v8 sv_$s $sw_x $sw_y {w 5 l 0.15 nf 4}
    set x0 $sw_x; set y0 $sw_y
    rect metal1 [expr {$x0 - 1.0}] [expr {$y0 + 0.66}] [expr {$x0 + 2.18}] [expr {$y0 + 0.89}]
    rect metal1 [expr {$x0 - 1.0}] [expr {$y0 + 6.3}] [expr {$x0 + 2.66}] [expr {$y0 + 6.53}]
    rect metal1 [expr {$x0 - 1.0}] [expr {$y0 + 0.66}] [expr {$x0 - 0.6}] [expr {$y0 + 6.53}]
    rect via1 [expr {$x0 - 0.93}] [expr {$y0 + 0.8}] [expr {$x0 - 0.67}] [expr {$y0 + 1.6}]
    lead pulse_b [expr {$x0 - 1.0}] [expr {$x0 - 0.6}] [expr {$y0 + 1.6}]
    foreach i {0 2 4} {
        set sx [expr {$x0 + 0.705 + 0.48 * $i}]
        rect via1 $sx [expr {$y0 + 1.3}] [expr {$sx + 0.26}] [expr {$y0 + 2.8}]
    }
    rect metal2 [expr {$x0 + 0.6}] [expr {$y0 + 1.3}] [expr {$x0 + 3.0}] [expr {$y0 + 2.8}]
    lead vch [expr {$x0 + 2.6}] [expr {$x0 + 3.0}] [expr {$y0 + 2.8}]
    foreach i {1 3} {
        set sx [expr {$x0 + 0.705 + 0.48 * $i}]
        rect via1 $sx [expr {$y0 + 3.6}] [expr {$sx + 0.26}] [expr {$y0 + 5.9}]
    }
    rect metal2 [expr {$x0 + 1.1}] [expr {$y0 + 3.6}] [expr {$x0 + 2.5}] [expr {$y0 + 5.9}]
    mark bypass_$s metal2 [expr {$x0 + 1.1}] [expr {$y0 + 3.6}] [expr {$x0 + 2.5}] [expr {$y0 + 5.9}]
    rect metal2 [expr {$x0 + 1.4}] [expr {$y0 + 3.6}] [expr {$x0 + 2.0}] [expr {$ser_y + 2.0}]
    rect metal1 [expr {$x0 + 3.18}] [expr {$y0 + 1.0}] [expr {$x0 + 3.47}] [expr {$y0 + 6.2}]
    rect mcon [expr {$x0 + 3.24}] [expr {$y0 + 1.1}] [expr {$x0 + 3.41}] [expr {$y0 + 6.1}]
    rect via1 [expr {$x0 + 3.195}] [expr {$y0 + 4.0}] [expr {$x0 + 3.455}] [expr {$y0 + 5.5}]
    rect metal2 [expr {$x0 + 3.15}] [expr {$y0 + 4.0}] [expr {$x0 + 4.0}] [expr {$y0 + 5.5}]
    lead vdd [expr {$x0 + 3.6}] [expr {$x0 + 4.0}] [expr {$y0 + 5.5}]
}

# HALVES
set side -1
half p chan_p 1
set side 1
half n chan_n 2

select top cell
gds write build/layout/varactor_pair.gds
quit -noprompt
