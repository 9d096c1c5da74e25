# Matched core of the pixel, drawn in the pixel's own coordinates

# one device cell for each size and gate-contact side, generated once
proc core_make {type w l topc botc} {
    box 0 -30 0 -30
    magic::gencell sg13g2::sg13_lv_$type core_tmp w $w l $l nf 1 m 1 guard 0 \
        topc $topc botc $botc viasrc 0 viadrn 0 viagate 0
    set def [instance list celldef core_tmp]
    select cell core_tmp
    delete
    return $def
}

# Devices are turned by 90 degrees, so the channel runs along y with the
# drain on top. The gate contact is on the right for topc and on the left for
# botc, and (x, y) is the channel centre.
proc core_dev {def name x y offset} {
    box 0 0 0 0
    getcell $def 90 child 0 $offset parent $x $y
    identify $name
}

proc core_rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# wire of the given width along a horizontal or vertical line
proc core_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        core_rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        core_rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via1 cuts are collected and painted last, because later metal paint would
# otherwise replace them. A v patch is 0.22 x 0.30 um, an h patch 0.30 x 0.22 um
# and an s patch 0.30 x 0.30 um.
proc core_via {x y {m1 v} {m2 v}} {
    global core_vias
    foreach {layer shape} [list metal1 $m1 metal2 $m2] {
        if {$shape eq "v"} {
            core_rect $layer [expr {$x - 0.11}] [expr {$y - 0.15}] \
                [expr {$x + 0.11}] [expr {$y + 0.15}]
        } elseif {$shape eq "h"} {
            core_rect $layer [expr {$x - 0.15}] [expr {$y - 0.11}] \
                [expr {$x + 0.15}] [expr {$y + 0.11}]
        } elseif {$shape eq "s"} {
            core_rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] \
                [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
    lappend core_vias $x $y
}

proc core_pin {name x y {half_x 0.3} {half_y 0.3}} {
    core_rect metal2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c metal2
    port make
}

proc draw_core {} {
    global core_vias
    set core_vias {}
    load core

    # device cells
    set input_right [core_make pmos 0.15 4 1 0]
    set input_left [core_make pmos 0.15 4 0 1]
    set input_plain [core_make pmos 0.15 4 0 0]
    set cascode_right [core_make pmos 0.6 1 1 0]
    set cascode_plain [core_make pmos 0.6 1 0 0]
    set source_right [core_make nmos 8 4 1 0]
    set source_plain [core_make nmos 8 4 0 0]
    set tail_right [core_make nmos 1 8 1 0]
    set tail_plain [core_make nmos 1 8 0 0]
    set stack_right [core_make nmos 2 8 1 0]
    set stack_plain [core_make nmos 2 8 0 0]
    set stack_both [core_make nmos 2 8 1 1]

    # matched pFET row, mirrored about x = 22.37 (the stack points' axis)
    set row 15.85
    core_dev $input_plain xswt   17.465 $row  0
    core_dev $input_plain xpoff1 18.565 $row  0
    core_dev $input_left  xpon1  19.255 $row  0.1
    core_dev $input_plain xpon2  20.145 $row  0
    core_dev $input_left  xpoff2 20.835 $row  0.1
    core_dev $input_right xint   21.725 $row -0.1
    core_dev $input_left  xin    23.015 $row  0.1
    core_dev $input_right xpoff3 23.905 $row -0.1
    core_dev $input_plain xpon3  24.595 $row  0
    core_dev $input_right xpon4  25.485 $row -0.1
    core_dev $input_plain xpoff4 26.175 $row  0
    core_dev $input_plain xsw    27.275 $row  0

    # cascodes under xint and xin, one shared gate contact
    core_dev $cascode_right xcast 21.82 12.2 -0.095
    core_dev $cascode_plain xcas  22.92 12.2  0

    # current-source array of five rows of two, gate contacts shared in the middle
    set rows {xcstc xcsc xnoffc1 xnoffc2 xnonc1 xnonc2 xnonc3 xnonc4 xnoffc3 xnoffc4}
    for {set r 0} {$r < 5} {incr r} {
        set y [expr {21.79 + 4.89 * $r}]
        core_dev $source_right [lindex $rows [expr {2 * $r}]] 18.14 $y -0.095
        core_dev $source_plain [lindex $rows [expr {2 * $r + 1}]] 26.60 $y 0
    }

    # lower sources, off and on pairs at the ends and the diffamp stacks between
    set band 5.0
    core_dev $tail_right  xnoff1 14.30 $band -0.095
    core_dev $tail_plain  xnoff3 15.75 $band 0
    core_dev $tail_right  xnon1  17.29 $band -0.095
    core_dev $tail_plain  xnon3  18.74 $band 0
    core_dev $stack_right xcst2  20.78 $band -0.095
    core_dev $stack_plain xcst   23.23 $band 0
    core_dev $stack_both  xcs    25.68 $band 0
    core_dev $stack_plain xcs2   28.13 $band 0
    core_dev $tail_right  xnon4  30.17 $band -0.095
    core_dev $tail_plain  xnon2  31.62 $band 0
    core_dev $tail_right  xnoff4 33.16 $band -0.095
    core_dev $tail_plain  xnoff2 34.61 $band 0

    # n-well with its tap under the vdd rail
    core_rect nwell 16.95 13.17 27.8 18.97
    core_rect nwell 21.21 11.05 23.53 13.17
    core_rect nsd 17.89 18.43 26.85 18.73
    core_rect nsc 17.99 18.5 26.75 18.66

    # substrate taps, bottom and top
    core_rect psd 13.65 0.11 35.35 0.41
    core_rect psc 13.75 0.18 35.25 0.34
    core_rect metal1 13.62 0.11 35.38 0.41
    core_rect psd 14.2 44.0 30.5 44.3
    core_rect psc 14.3 44.07 30.4 44.23
    core_rect metal1 14.17 44.0 35.13 44.3
    core_via 35.02 44.15 h v
    core_wire metal2 0.22 35.02 44.15 35.02 0.26
    core_via 35.02 0.26 h v
    core_pin vss 14.2 0.38 0.27 0.27
    core_via 14.2 0.26 h s
    core_pin vss 26.0 44.15
    core_via 26.0 44.15 h s

    # vdd rail over the n-well tap, joining the row sources
    core_rect metal1 17.76 18.01 26.98 18.73
    foreach x {18.565 19.255 20.145 20.835 21.725 23.015 23.905 24.595 25.485 26.175} {
        core_rect metal1 [expr {$x - 0.08}] 17.94 [expr {$x + 0.08}] 18.2
    }
    # the risers are mirrored, so vfl and vflt see the same metal below them
    foreach {riser pin} {16.6 16.6  27.98 28.14} {
        core_rect metal1 [expr {min($riser, 26.78)}] 18.73 [expr {max($riser + 0.16, 17.96)}] 19.0
        core_rect metal1 $riser 15.4 [expr {$riser + 0.16}] 19.0
        foreach y {15.7 17.2} {
            core_pin vdd $pin $y
            core_via [expr {$riser + 0.08}] $y
        }
    }

    # floating nodes from the gate contacts up to y 18.63 and out to the stack points
    core_via 22.03 17.6
    core_via 22.71 17.6
    core_wire metal2 0.22 22.03 17.45 22.03 18.63
    core_wire metal2 0.22 22.71 17.45 22.71 18.63
    core_wire metal2 0.2 16.46 18.63 22.03 18.63
    core_wire metal2 0.2 22.71 18.63 28.28 18.63
    core_pin vflt 16.46 18.63
    core_pin vfl 28.28 18.63
    # switch diffusions on the floating nodes
    foreach x {17.465 27.275} {
        core_rect metal1 [expr {$x - 0.08}] 17.94 [expr {$x + 0.08}] 18.4
        core_via $x 18.4 v s
    }
    core_wire metal2 0.2 17.465 18.4 17.465 18.63
    core_wire metal2 0.2 27.275 18.4 27.275 18.63

    # comparator gates (vdiff) joined across mid-row, descending outside the row ends
    core_rect metal1 17.94 15.77 20.61 15.93
    core_rect metal1 24.13 15.77 26.80 15.93
    core_rect metal1 17.94 11.36 18.10 15.93
    core_rect metal1 26.64 11.36 26.80 15.93
    core_rect metal1 26.64 13.50 27.355 13.76

    # comparator drains, c_off at y 12.3 and c_on at y 12.75, so that both lines
    # stay 1 um clear of the floating gate contacts
    foreach x {18.565 20.835 23.905 26.175} {
        core_rect metal1 [expr {$x - 0.08}] 12.3 [expr {$x + 0.08}] 13.76
        core_via $x 12.3 v n
    }
    foreach x {19.255 20.145 24.595 25.485} {
        core_rect metal1 [expr {$x - 0.08}] 12.75 [expr {$x + 0.08}] 13.76
        core_via $x 12.75 v n
    }
    core_wire metal2 0.22 18.455 12.3 30.29 12.3
    core_wire metal2 0.22 19.145 12.75 29.86 12.75

    # input drains to cascode sources
    core_rect metal1 21.645 12.76 21.805 13.76
    core_rect metal1 22.935 12.76 23.095 13.76

    # vdiff below the row, joining the descents, the xcas drain and the right channel
    core_rect metal2 17.87 11.40 29.15 11.62
    foreach x {18.02 22.92 26.72 29.0} {
        core_via $x 11.51 v n
    }
    core_rect metal1 28.92 11.51 29.08 14.0
    core_via 29.0 14.0

    # Switch gates are contacted by a short stub at the drain end, not along
    # the whole channel, to keep rst_b metal away from the vfl/vflt diffusion.
    foreach {switch side} {17.465 -1  27.275 1} {
        set inner [expr {$switch + $side * 0.075}]
        set outer [expr {$switch + $side * 0.455}]
        core_rect poly [expr {min($inner, $outer)}] 13.85 [expr {max($inner, $outer)}] 14.35
        set inner [expr {$switch + $side * 0.225}]
        set outer [expr {$switch + $side * 0.385}]
        core_rect pc [expr {min($inner, $outer)}] 14.05 [expr {max($inner, $outer)}] 14.21
    }

    # rst_b risers, mirrored, joined below the row
    core_rect metal2 16.59 10.95 28.15 11.17
    foreach {gate riser left right} {17.16 16.74 16.59 17.39  27.58 28.0 27.35 28.15} {
        core_rect metal1 [expr {$gate - 0.13}] 13.955 [expr {$gate + 0.13}] 14.305
        core_via $gate 14.13 n h
        core_via $riser 14.13 v h
        core_rect metal1 [expr {$riser - 0.08}] 11.06 [expr {$riser + 0.08}] 14.13
        core_via $riser 11.06 v n
        core_rect metal2 $left 14.02 $right 14.62
    }
    core_pin rst_b 27.65 14.32 0.3 0.3

    # vtw from the xcast and xswt drains, up the left edge to the xcstc drain
    core_rect metal1 21.74 10.42 21.9 11.64
    core_rect metal1 17.385 10.42 17.545 13.76
    core_rect metal1 13.59 10.42 21.9 10.58
    core_rect metal1 13.59 10.42 13.75 24.11
    core_rect metal1 13.59 23.85 14.21 24.11

    # vcasp from the shared gate contact down to its pin
    core_rect metal1 22.26 10.32 22.42 11.72
    core_rect metal1 22.26 10.32 25.07 10.48
    core_pin vcasp 24.92 10.33 0.275 0.275
    core_via 24.92 10.4 h v

    # drain bridges across the array, with the c_on and c_off pins on rows 2 and 4
    for {set r 1} {$r < 5} {incr r} {
        set yt [expr {21.79 + 4.89 * $r + 2.19}]
        core_via 21.9 $yt n n
        core_via 22.84 $yt n n
        core_rect metal2 21.75 [expr {$yt - 0.15}] 22.99 [expr {$yt + 0.15}]
    }
    core_pin c_on 22.37 33.76
    core_pin c_off 22.37 43.54

    # Array rows reach the right channel on metal1, under the metal2 tracks.
    # Each entry is the line's y, its track's x, and whether it starts at a
    # drain or source pad or at the shared gate contact.
    set right {
        {19.6 32.01 pad} {21.79 32.44 gate} {23.98 29.0 pad}
        {24.49 34.59 pad} {26.68 33.73 gate} {28.87 30.29 pad}
        {29.38 31.58 pad} {31.57 31.15 gate} {33.76 29.86 pad}
        {34.27 30.72 pad} {36.46 31.15 gate} {38.65 29.86 pad}
        {39.16 33.30 pad} {41.35 33.73 gate} {43.54 30.29 pad}
    }
    foreach item $right {
        lassign $item y x start
        if {$start eq "gate"} {
            core_rect metal1 22.28 [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 0.08}]
            core_via $x $y h v
        } else {
            core_rect metal1 30.5 [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
            core_via $x $y n v
        }
    }
    # right channel tracks, top to bottom
    core_wire metal2 0.22 29.0 23.98 29.0 14.0
    # c_on and c_off one pitch out, over 1 um from the vfl stack point
    core_wire metal2 0.22 29.86 38.65 29.86 12.75
    core_wire metal2 0.22 30.29 43.54 30.29 12.3
    core_wire metal2 0.22 30.72 34.27 30.72 10.2
    core_wire metal2 0.22 30.72 10.2 30.29 10.2
    core_wire metal2 0.22 30.29 10.2 30.29 9.19
    core_wire metal2 0.22 31.15 36.46 31.15 8.6
    core_wire metal2 0.22 32.01 19.6 32.01 9.63
    core_wire metal2 0.22 31.58 29.38 31.58 9.19
    core_wire metal2 0.22 32.44 21.79 32.44 6.0
    core_wire metal2 0.22 33.30 39.16 33.30 9.19
    core_wire metal2 0.22 33.73 41.35 33.73 8.6
    core_wire metal2 0.22 34.59 24.49 34.59 9.19
    # pins on the gate lines
    core_pin vb_diff 26.0 21.79
    core_via 26.0 21.79 h v
    core_pin vb_on 26.0 31.57
    core_via 26.0 31.57 h v
    core_pin vb_off 26.0 41.35
    core_via 26.0 41.35 h v

    # left channel, with vias straight on the left bottom pads
    core_rect metal1 13.59 24.36 14.21 24.62
    core_rect metal1 13.95 39.03 14.21 39.29
    foreach {x y} {13.74 24.49  14.17 39.16  14.60 29.38  15.03 34.27  15.46 19.6} {
        core_via $x $y n v
    }
    core_wire metal2 0.22 13.74 24.49 13.74 9.19
    core_wire metal2 0.22 14.17 39.16 14.17 9.34
    core_wire metal2 0.22 14.60 29.38 14.60 9.77
    core_wire metal2 0.22 15.03 34.27 15.03 10.2
    core_wire metal2 0.22 15.46 19.6 15.46 10.63
    # jogs to the pads, each lower jog further left
    core_wire metal2 0.22 14.17 9.34 15.75 9.34
    core_wire metal2 0.22 14.60 9.77 17.29 9.77
    core_wire metal2 0.22 17.29 9.77 17.29 9.19
    core_wire metal2 0.22 15.03 10.2 18.74 10.2
    core_wire metal2 0.22 18.74 10.2 18.74 9.19
    core_wire metal2 0.22 15.46 10.63 23.9 10.63
    core_wire metal2 0.22 23.9 10.63 23.9 9.19

    # stack points, vdiff to the xcsc drain, vtw to the xcstc drain and across
    core_rect metal2 22.07 22.2 22.97 24.13
    core_via 22.82 23.98 n n
    core_pin vdiff 22.37 22.5
    core_wire metal2 0.2 16.46 26.37 28.28 26.37
    core_wire metal2 0.22 16.46 26.37 16.46 23.98
    core_via 16.46 23.98 n v
    core_pin vtw 16.46 26.37
    core_pin vtw 28.28 26.37

    # drain vias of the lower sources
    core_rect metal1 13.59 9.06 13.87 9.32
    foreach x {13.74 15.75 17.29 18.74 23.9 30.29 31.58 33.30 34.59} {
        core_via $x 9.19 n v
    }
    # cs on metal1 above the pads
    core_via 32.01 9.63 h v
    core_rect metal1 26.2 9.55 32.16 9.71
    core_rect metal1 26.2 9.32 26.36 9.71
    # gates of the pairs on vb_on and vb_off lines, vb_diff line to the stacks
    core_wire metal2 0.2 18.01 4.8 30.89 4.8
    core_wire metal2 0.2 15.02 5.4 33.88 5.4
    core_via 18.01 4.8
    core_via 30.89 4.8
    core_via 15.02 5.4
    core_via 33.88 5.4
    core_via 30.89 8.6
    core_via 33.88 8.6
    core_rect metal2 30.78 8.45 31.26 8.75
    core_wire metal2 0.2 33.73 8.6 33.88 8.6
    core_wire metal2 0.2 26.9 6.0 32.44 6.0
    core_via 26.9 6.0
    core_rect metal1 21.92 2.92 26.98 3.08
    # series links cst2 and cs2, hopping under the gate lines on metal1
    foreach {drain source} {20.0 22.5  27.4 26.4} {
        core_via $drain 9.19 n v
        core_wire metal2 0.22 $drain 9.19 $drain 6.6
        core_via $drain 6.6
        core_rect metal1 [expr {$drain - 0.08}] 4.2 [expr {$drain + 0.08}] 6.6
        core_via $drain 4.2
        core_wire metal2 0.22 $drain 4.2 $drain 0.81
        core_wire metal2 0.3 $drain 0.81 $source 0.81
        core_via $source 0.81 n n
    }
    # sources to the vss rail
    foreach {x width} {14.30 1 15.75 1 17.29 1 18.74 1 20.78 2 28.13 2 30.17 1 31.62 1 33.16 1 34.61 1} {
        set half [expr {$width / 2.0 - 0.07}]
        core_rect metal1 [expr {$x - $half}] 0.41 [expr {$x + $half}] 0.94
    }

    # via cuts last
    foreach {x y} $core_vias {
        core_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
