# brume-pixel drawn in Magic with the kit's device generators; `make layout` runs this script.
# Four blocks in the pixel's own coordinates, each drawn by its own procedure: the front end,
# the matched core, the handshake logic and the capacitor array over them. The top cell then
# places them and joins supplies, block outputs and pins.

# Front end of the pixel: photoreceptor, preamplifier and source follower

# snap to the 5 nm grid
proc fe_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc fe_rect {layer x1 y1 x2 y2} {
    box values [fe_grid $x1]um [fe_grid $y1]um [fe_grid $x2]um [fe_grid $y2]um
    paint $layer
}

# orthogonal wire through the points, square ends reaching 0.145 um past them
proc fe_wire {layer width args} {
    set half [expr {$width / 2.0}]
    set reach 0.145
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        if {$x1 == $x2} {
            set lo [expr {min($y1, $y2) - $reach}]
            set hi [expr {max($y1, $y2) + $reach}]
            fe_rect $layer [expr {$x1 - $half}] $lo [expr {$x1 + $half}] $hi
        } else {
            set lo [expr {min($x1, $x2) - $reach}]
            set hi [expr {max($x1, $x2) + $reach}]
            fe_rect $layer $lo [expr {$y1 - $half}] $hi [expr {$y1 + $half}]
        }
    }
}

# one via1 cut with its metal1 and metal2 landing
proc fe_via {x y} {
    fe_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via on a 0.16 um metal1 bar (gate bar or guard ring), widened to hold it
proc fe_landing {x y} {
    fe_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    fe_via $x $y
}

# metal2 pin of 0.5 x 0.5 um, labelled as a port when a net is given
proc fe_pin {x y {net ""}} {
    fe_rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$net ne ""} {
        label $net c metal2
        port make
    }
}

# kit device with its guard ring centred on x, y
#
# The generator places a cell by its lower-left corner and cannot turn it, so the
# new instance is put back at its origin with the orientation wanted. On the side
# of the gates with no poly contact the generator's ring is 0.08 um too close for
# pSD.i and pSD.j; set_y_to_guard 0.32 moves the ring out by 0.1 um on both sides.
proc fe_device {name device orient x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args \
        guard 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1 set_y_to_guard 0.32
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell $orient child 0 0 parent [fe_grid $x]um [fe_grid $y]um
    identify $name
    select clear
}

# source/drain contact k of a row of nf fingers of 0.13 um
proc fe_column {cx nf k} {
    return [fe_grid [expr {$cx + ($k - $nf / 2.0) * 0.51}]]
}

proc draw_fe {} {
    load fe

    # placement (guard ring centres)
    #
    # Offsets from these centres are the generator's: with poly contacts on one side
    # only, the diffusion sits 0.095 um off the centre and the gate bar 0.22 um past
    # the diffusion edge.
    set ld {4.93 41.045}
    set sfb {10.88 37.94}
    set d1 {3.955 35.79}
    set d2 {3.955 30.98}
    set sf {10.74 28.145}
    set pre {4.14 27.255}
    set fb {5.34 23.965}
    set cas {5.055 21.625}
    set amp {8.46 21.375}

    fe_device xld sg13_lv_pmos 0 {*}$ld w 4 l 0.13 nf 12 topc 1 botc 0
    fe_device xsfb sg13_lv_pmos 90 {*}$sfb w 0.3 l 10 nf 1 m 2 topc 1 botc 0
    fe_device xd1 sg13_lv_pmos 90 {*}$d1 w 4 l 0.13 nf 2 topc 1 botc 0
    fe_device xd2 sg13_lv_pmos 90 {*}$d2 w 4 l 0.13 nf 2 topc 1 botc 0
    fe_device xsf sg13_lv_pmos 0 {*}$sf w 1.4 l 1.4 nf 1 topc 1 botc 0
    fe_device xpre sg13_lv_nmos 0 {*}$pre w 2.4 l 0.13 nf 8 topc 1 botc 0
    fe_device xfb sg13_lv_nmos 0 {*}$fb w 0.6 l 0.13 nf 16 topc 1 botc 0
    fe_device xcas sg13_lv_nmos 0 {*}$cas w 0.5 l 0.13 nf 1 topc 0 botc 1
    fe_device xamp sg13_lv_nmos 0 {*}$amp w 1 l 0.13 nf 6 topc 1 botc 0

    # one vdd well for the load and the follower bias pair
    fe_rect nwell 8.9 37.99 9.3 44.1

    # load: sources down to the ring, drains on a metal2 bar
    lassign $ld cx cy
    set mid [expr {$cy - 0.095}]
    for {set k 0} {$k <= 12} {incr k 2} {
        set x [fe_column $cx 12 $k]
        fe_rect metal1 [expr {$x - 0.13}] [expr {$cy - 2.65}] [expr {$x + 0.13}] [expr {$mid - 1.9}]
    }
    for {set k 1} {$k <= 11} {incr k 2} {
        fe_via [fe_column $cx 12 $k] $mid
    }
    fe_wire metal2 0.2 [fe_column $cx 12 1] $mid [fe_column $cx 12 11] $mid
    set gate [expr {$mid + 2.22}]
    fe_landing 3.0 $gate
    fe_pin 3.0 $gate vb_pr
    set ring [expr {$cy + 2.595}]
    fe_landing 6.5 $ring
    fe_pin 6.5 $ring vdd

    # follower bias pair: vdd and vsf at the bottom, sfm across the top on metal2
    # because the generator's gate strips run on metal1 the full length of the gates
    lassign $sfb cx cy
    set left [expr {$cx - 0.61}]
    set right [expr {$cx + 0.42}]
    set bottom [expr {$cy - 5.19}]
    set top [expr {$cy + 5.14}]
    foreach x [list [expr {$left - 0.02}] [expr {$right - 0.02}]] {
        fe_rect metal1 [expr {$x - 0.11}] [expr {$top - 0.22}] [expr {$x + 0.11}] [expr {$top + 0.22}]
        fe_via $x $top
    }
    fe_wire metal2 0.2 [expr {$left - 0.02}] $top [expr {$right - 0.02}] $top
    fe_rect metal1 [expr {$left - 0.08}] [expr {$cy - 5.78}] [expr {$left + 0.08}] [expr {$cy - 5.1}]
    fe_rect metal1 [expr {$right - 0.105}] [expr {$cy - 5.41}] [expr {$right + 0.105}] [expr {$cy - 4.97}]
    fe_via $right $bottom
    fe_rect metal1 [expr {$cx - 0.36}] [expr {$cy - 0.15}] [expr {$cx + 0.87}] [expr {$cy + 0.15}]
    fe_via [expr {$cx - 0.24}] $cy
    fe_wire metal2 0.2 [expr {$cx - 0.24}] $cy 9.0 $cy
    fe_pin 9.0 $cy vb_sf

    # follower: source tied to its ring, drain down to the feedback ring
    lassign $sf cx cy
    set mid [expr {$cy - 0.095}]
    set source [expr {$cx + 0.89}]
    set drain [expr {$cx - 0.89}]
    set sfgate [expr {$mid + 0.92}]
    fe_rect metal1 [expr {$source - 0.13}] [expr {$cy - 1.35}] [expr {$source + 0.13}] $mid
    fe_via $source $mid
    fe_via $drain $mid
    set fbring [expr {[lindex $fb 1] + 0.895}]
    fe_wire metal2 0.2 $drain $mid $drain $fbring
    fe_landing $drain $fbring

    # vsf on metal2 over the stack point, joined to both vsf contacts
    set vsfx 10.55
    set vsfy 30.24
    fe_rect metal2 [expr {$vsfx - 0.35}] [expr {$vsfy - 0.35}] [expr {$source + 0.1}] [expr {$vsfy + 0.35}]
    fe_wire metal2 0.2 $right $bottom $right $vsfy
    fe_wire metal2 0.2 $source $mid $source $vsfy
    # down to the stack point at y 26.37
    fe_rect metal2 10.25 26.07 10.85 28.00
    fe_rect metal2 10.25 27.70 11.73 28.00
    box values [fe_grid [expr {$vsfx - 0.3}]]um [fe_grid [expr {$vsfy - 0.3}]]um \
        [fe_grid [expr {$vsfx + 0.3}]]um [fe_grid [expr {$vsfy + 0.3}]]um
    label vsf c metal2
    port make

    # preamplifier diodes, turned so that their rows run along x
    foreach device [list $d1 $d2] {
        lassign $device cx cy
        foreach y [list [expr {$cy + 0.51}] [expr {$cy - 0.51}]] {
            fe_rect metal1 [expr {$cx - 2.675}] [expr {$y - 0.13}] [expr {$cx - 1.9}] [expr {$y + 0.13}]
        }
        fe_rect metal1 [expr {$cx + 1.7}] [expr {$cy - 0.13}] [expr {$cx + 2.2}] [expr {$cy + 0.13}]
    }

    # n1 from the upper diode's drain to the lower diode's ring
    set n1x 5.4
    set n1ring [expr {[lindex $d2 1] + 1.02}]
    fe_via $n1x [lindex $d1 1]
    fe_wire metal2 0.2 $n1x [lindex $d1 1] $n1x $n1ring
    fe_landing $n1x $n1ring

    # vdd rings of the upper diode and the bias pair to the load's ring
    fe_rect metal1 2.35 [expr {[lindex $d1 1] + 1.02}] 2.65 [expr {[lindex $ld 1] - 2.595}]
    fe_rect metal1 8.4 40.9 9.7 41.2

    # vpre from the lower diode to the preamplifier, and on metal1 to the follower gate
    set vprex 2.1
    set vprey 29.5
    lassign $pre cx cy
    set premid [expr {$cy - 0.095}]
    fe_via $vprex [lindex $d2 1]
    fe_wire metal2 0.2 $vprex [lindex $d2 1] $vprex $premid
    fe_via $vprex $premid
    fe_via $vprex $vprey
    fe_wire metal1 0.24 $vprex $vprey 8.3 $vprey
    fe_via 8.3 $vprey
    fe_wire metal2 0.2 8.3 $vprey 8.3 $sfgate 10.3 $sfgate
    fe_landing 10.3 $sfgate

    # preamplifier stack: vpre left, vs right, vpr gates
    set pregate [expr {$premid + 1.42}]
    set vsx [fe_column $cx 8 8]
    fe_via $vsx $premid
    fe_wire metal2 0.2 $vsx $premid 7.45 $premid
    fe_pin 7.45 $premid vs

    # feedback stack: vdd left, pd right, vpr gates
    lassign $fb cx cy
    set mid [expr {$cy - 0.095}]
    set fbgate [expr {$mid + 0.52}]
    set vddx [fe_column $cx 16 0]
    set pdx [fe_column $cx 16 16]
    set link [expr {[lindex $ld 1] - 1.0}]
    fe_via $vddx $mid
    fe_wire metal2 0.2 $vddx $mid 0.4 $mid 0.4 $link
    fe_via 0.4 $link
    fe_wire metal1 0.24 0.4 $link 1.4 $link
    fe_pin 0.55 34.0 vdd
    fe_via $pdx $mid

    # amplifier stack: x left, vss right, pd gates
    lassign $amp cx cy
    set ampmid [expr {$cy - 0.095}]
    set ampgate [expr {$ampmid + 0.72}]
    set x [fe_column $cx 6 6]
    fe_rect metal1 [expr {$x - 0.13}] [expr {$cy - 1.15}] [expr {$x + 0.13}] $ampmid
    fe_landing $pdx $ampgate
    fe_wire metal2 0.2 $pdx $mid $pdx $ampgate
    fe_pin $pdx 22.77 pd
    set xx [fe_column $cx 6 0]
    fe_via $xx $ampmid

    # cascode: vpr drain on the trunk, x source to the amplifier, vcas gate below
    lassign $cas cx cy
    set mid [expr {$cy + 0.095}]
    set casgate [expr {$mid - 0.47}]
    set trunk 4.8
    fe_via $trunk $mid
    fe_via [expr {$cx + 0.255}] $mid
    fe_wire metal2 0.2 [expr {$cx + 0.255}] $mid $xx $mid $xx $ampmid
    fe_rect metal1 [expr {$cx - 0.255}] [expr {$casgate - 0.105}] [expr {$cx + 0.31}] [expr {$casgate + 0.105}]
    fe_via [expr {$cx + 0.15}] $casgate
    fe_wire metal2 0.2 [expr {$cx + 0.15}] $casgate [expr {$cx + 0.15}] 19.9
    fe_pin [expr {$cx + 0.15}] 19.9 vcas

    # vpr trunk from the load drains to the gates and the cascode
    fe_wire metal2 0.2 $trunk [expr {[lindex $ld 1] - 0.095}] $trunk $mid
    fe_landing $trunk $pregate
    fe_landing $trunk $fbgate

    # vss: bridges between the nFET rings, pins on the amplifier ring
    fe_rect metal1 3.0 24.86 3.3 25.46
    fe_rect metal1 4.3 22.47 4.6 23.07
    fe_rect metal1 7.9 22.47 8.2 23.07
    fe_rect metal1 5.82 21.0 6.42 21.3
    set ampring [expr {[lindex $amp 1] - 1.095}]
    fe_landing 7.3 $ampring
    fe_pin 7.3 $ampring vss
    fe_landing 8.6 $ampring
    fe_pin 8.6 $ampring vss
}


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


# Handshake and reset logic of cmp_aer, x 35.5 to 44.74 um.
# One device per column in a row: nFETs on the left, pFETs and the second nFET of a row on the
# right. Horizontal metal1 joins a device to vertical metal2 tracks between the columns; vss and
# vdd run as metal1 rails at the two edges.

proc logic_box {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# metal1 segment at one y, from x1 to x2, joined to the tracks listed in vias
proc logic_seg {x1 x2 y1 y2 {vias {}}} {
    set lo [expr {min($x1,$x2)}]
    set hi [expr {max($x1,$x2)}]
    foreach x $vias {
        set lo [expr {min($lo, $x - 0.15)}]
        set hi [expr {max($hi, $x + 0.15)}]
    }
    logic_box metal1 $lo $y1 $hi $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    foreach x $vias {
        logic_box via1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
    }
}

# device with its cell's lower-left at (x, y): terminals in ::logic_t($name,D|G|S)
proc logic_dev {type name x y w l} {
    load logic
    box $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 guard 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    load logic
    set child [instance list celldef $name]
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set ::logic_t($name,box) [list $bx1 $by1 $bx2 $by2]
    load $child
    select top cell
    lassign [box values] cx1 cy1
    foreach t {D G S} {
        box $cx1 $cy1 $cx1 $cy1
        findlabel $t
        lassign [box values] x1 y1 x2 y2
        set ::logic_t($name,$t) [list [expr {$x1 - $cx1 + $bx1}] [expr {$y1 - $cy1 + $by1}]]
    }
    load logic
}

proc logic_x {name t} { lindex $::logic_t($name,$t) 0 }
proc logic_y {name t} { lindex $::logic_t($name,$t) 1 }

# diffusion terminal joined at its own height to rails or tracks
proc logic_pad {name t x2 {vias {}}} {
    set x [logic_x $name $t]
    set y [logic_y $name $t]
    set x1 [expr {$x2 > $x ? $x - 0.13 : $x + 0.13}]
    logic_seg $x1 $x2 [expr {$y - 0.24}] [expr {$y + 0.04}] $vias
}

# gate joined just above its contact, clear of the diffusion pads it passes
proc logic_gate {name x2 {vias {}}} {
    set x [logic_x $name G]
    set y [logic_y $name G]
    set x1 [expr {$x2 > $x ? $x - 0.13 : $x + 0.13}]
    logic_seg $x1 $x2 [expr {$y - 0.02}] [expr {$y + 0.24}] $vias
}

proc logic_track {x y1 y2} {
    logic_box metal2 [expr {$x - 0.11}] $y1 [expr {$x + 0.11}] $y2
}

proc draw_logic {} {
    load logic
    set vss_x 36.1
    set vdd_x 44.25
    set nx 36.6
    set px 41.0
    set plong 38.8
    # tracks
    set C 38.95
    set A 39.45
    set B 39.95
    set D 40.45

    # rows, bottom up: name type w l (pFETs sit 0.205 lower, so channels line up)
    set rows {
        {xi1n nmos 0.15 0.5  xi1p pmos 0.15 0.5}
        {xi2n nmos 0.15 0.13 xi2p pmos 0.15 0.13}
        {xroff nmos 0.3 0.13}
        {xi3n nmos 0.15 0.5  xi3p pmos 0.15 0.5}
        {xron nmos 0.3 0.13}
        {xi4n nmos 0.15 0.13 xi4p pmos 0.15 0.13}
        {xpu pmos 0.15 1}
        {xreln nmos 0.15 0.5 xrelp pmos 0.15 0.5}
        {xrf nmos 0.5 4}
        {xcr nmos 2.2 1}
        {xsnapen nmos 0.15 0.13 xsnap nmos 0.15 0.13}
        {xi5n nmos 0.15 0.13}
        {xslow pmos 0.15 4}
        {xnslow nmos 0.5 4}
        {xpslow pmos 0.3 4}
    }
    set y 3.0
    foreach row $rows {
        set top $y
        set column $nx
        foreach {name type w l} $row {
            if {$type eq "nmos"} {
                logic_dev nmos $name $column $y $w $l
            } else {
                set x [expr {$l >= 4 ? $plong : $px}]
                logic_dev pmos $name $x [expr {$y - 0.205}] $w $l
            }
            set top [expr {max($top, [lindex $::logic_t($name,box) 3])}]
            set column $px
        }
        set y [expr {$top + 1.0}]
    }
    set ytop $y

    # inverters: input on the gate line, output between the columns
    foreach {n p in out} [list xi1n xi1p $C $A  xi2n xi2p $A $B  xi3n xi3p $C $A \
                               xi4n xi4p $C $B  xreln xrelp $A $D] {
        logic_pad $n D $vss_x
        logic_pad $p S $vdd_x
        logic_pad $n S [logic_x $p D] [list $out]
        logic_gate $n [logic_x $p G] [list $in]
    }

    # request pull-downs
    foreach {n in out} [list xroff $B $D  xron $A $D] {
        logic_pad $n D $vss_x
        logic_pad $n S [expr {$out + 0.15}] [list $out]
        logic_gate $n [expr {$in + 0.15}] [list $in]
    }

    # refractory pull-up, source and capacitor
    logic_pad xpu S $vdd_x
    logic_pad xpu D [expr {$A - 0.15}] [list $A]
    logic_gate xpu [expr {$B - 0.15}] [list $B]
    logic_pad xrf D $vss_x
    logic_pad xrf S [expr {$A - 0.15}] [list $A]
    logic_gate xrf [expr {$C + 0.15}] [list $C]
    logic_pad xcr D $vss_x
    logic_gate xcr [expr {$A + 0.15}] [list $A]
    # the capacitor's far diffusion goes round below the device to vss
    set yb [expr {[lindex $::logic_t(xcr,box) 1] - 0.45}]
    logic_box metal1 [expr {[logic_x xcr S] - 0.13}] $yb [expr {[logic_x xcr S] + 0.13}] [logic_y xcr S]
    logic_box metal1 $vss_x $yb [expr {[logic_x xcr S] + 0.13}] [expr {$yb + 0.26}]

    # feedback pair on refr
    # Neither diffusion of xsnap is on vss, so its left one takes refr and fbm runs on metal1
    # below the row to xsnapen.
    logic_pad xsnapen D $vss_x
    logic_gate xsnapen [expr {$B + 0.15}] [list $B]
    logic_pad xsnap D [expr {$A - 0.15}] [list $A]
    logic_gate xsnap [expr {$D - 0.15}] [list $D]
    set yb [expr {[lindex $::logic_t(xsnap,box) 1] - 0.45}]
    foreach name {xsnapen xsnap} {
        set x [logic_x $name S]
        logic_box metal1 [expr {$x - 0.13}] $yb [expr {$x + 0.13}] [expr {[logic_y $name S] + 0.04}]
    }
    logic_box metal1 [expr {[logic_x xsnapen S] - 0.13}] $yb [expr {[logic_x xsnap S] + 0.13}] [expr {$yb + 0.26}]

    # reset pull-down and slow release
    logic_pad xi5n D $vss_x
    logic_pad xi5n S [expr {$B + 0.15}] [list $B]
    logic_pad xslow D [expr {$B + 0.15}] [list $B]
    logic_pad xslow S $vdd_x
    logic_gate xi5n [expr {$A + 0.15}] [list $A]
    logic_gate xslow [expr {$D - 0.15}] [list $D]
    logic_pad xnslow D $vss_x
    logic_pad xnslow S [expr {$D - 0.15}] [list $D]
    logic_gate xnslow [expr {$C + 0.15}] [list $C]
    logic_pad xpslow D [expr {$D + 0.15}] [list $D]
    logic_gate xpslow [expr {$D - 0.15}] [list $D]
    logic_pad xpslow S $vdd_x

    # tracks between the rows they join
    proc ly {name t} { logic_y $name $t }
    set e 0.4
    logic_track $A [expr {[ly xi1n S] - $e}] [expr {[ly xi2n G] + $e}]
    logic_track $A [expr {[ly xi3n S] - $e}] [expr {[ly xron G] + $e}]
    logic_track $A [expr {[ly xpu D] - $e}] [expr {[ly xi5n G] + $e}]
    logic_track $B [expr {[ly xi2n S] - $e}] [expr {[ly xroff G] + $e}]
    logic_track $B [expr {[ly xi4n S] - $e}] [expr {[ly xsnapen G] + $e}]
    logic_track $B [expr {[ly xi5n S] - $e}] [expr {[ly xslow D] + $e}]
    logic_track $C [expr {[ly xi1n G] - 0.6}] [expr {[ly xi1n G] + $e}]
    logic_track $C [expr {[ly xi3n G] - 0.6}] [expr {[ly xi3n G] + $e}]
    logic_track $C [expr {[ly xi4n G] - 0.6}] [expr {[ly xi4n G] + $e}]
    logic_track $C [expr {[ly xrf G] - $e}] [expr {[ly xnslow G] + 0.6}]
    logic_track $D [expr {[ly xroff S] - $e}] [expr {[ly xroff S] + 0.6}]
    logic_track $D [expr {[ly xron S] - $e}] [expr {[ly xron S] + 0.6}]
    logic_track $D [expr {[ly xreln S] - $e}] [expr {[ly xsnap G] + $e}]
    logic_track $D [expr {[ly xslow G] - $e}] [expr {[ly xpslow G] + $e}]

    # rails with their taps; the long pFETs have wells of their own
    logic_box metal1 [expr {$vss_x - 0.2}] 2.0 [expr {$vss_x + 0.2}] [expr {$ytop + 0.5}]
    logic_box psubdiff [expr {$vss_x - 0.17}] 2.2 [expr {$vss_x + 0.17}] [expr {$ytop + 0.3}]
    logic_box psubdiffcont [expr {$vss_x - 0.08}] 2.3 [expr {$vss_x + 0.08}] [expr {$ytop + 0.2}]
    logic_box metal1 [expr {$vdd_x - 0.2}] 2.0 [expr {$vdd_x + 0.2}] [expr {$ytop + 0.5}]
    set y1 [lindex $::logic_t(xi1p,box) 1]
    set y2 [lindex $::logic_t(xrelp,box) 3]
    logic_box nwell $px $y1 44.7 $y2
    logic_box nsubdiff [expr {$vdd_x - 0.17}] [expr {$y1 + 0.3}] [expr {$vdd_x + 0.17}] [expr {$y2 - 0.3}]
    logic_box nsubdiffcont [expr {$vdd_x - 0.08}] [expr {$y1 + 0.4}] [expr {$vdd_x + 0.08}] [expr {$y2 - 0.4}]
    foreach name {xslow xpslow} {
        lassign $::logic_t($name,box) x1 y1 x2 y2
        logic_box nwell $x1 [expr {$y1 - 0.8}] 44.7 [expr {$y2 + 0.2}]
        logic_box nsubdiff [expr {$vdd_x - 0.17}] [expr {$y1 - 0.5}] [expr {$vdd_x + 0.17}] [expr {$y2 - 0.1}]
        logic_box nsubdiffcont [expr {$vdd_x - 0.08}] [expr {$y1 - 0.4}] [expr {$vdd_x + 0.08}] [expr {$y2 - 0.2}]
    }

    # pin points for the level above
    set ::logic_pins [list \
        c_off [list $C [ly xi1n G]] c_on [list $C [ly xi3n G]] ack [list $C [ly xi4n G]] \
        vb_refr [list $C [expr {[ly xnslow G] + 0.4}]] \
        nreq_off [list $D [expr {[ly xroff S] + 0.35}]] nreq_on [list $D [expr {[ly xron S] + 0.35}]] \
        rst_b [list $B [expr {[ly xi5n S] + 0.35}]] \
        vss [list $vss_x 2.4] vss [list $vss_x [expr {$ytop + 0.1}]] \
        vdd [list $vdd_x 2.4] vdd [list $vdd_x [expr {$ytop + 0.1}]]]
    foreach x [list $vss_x $vdd_x] {
        foreach yp [list 2.4 [expr {$ytop + 0.1}]] {
            logic_box via1 [expr {$x - 0.1}] [expr {$yp - 0.1}] [expr {$x + 0.1}] [expr {$yp + 0.1}]
            logic_box metal2 [expr {$x - 0.3}] [expr {$yp - 0.3}] [expr {$x + 0.3}] [expr {$yp + 0.3}]
        }
    }
}


# Capacitor array of the pixel: cap_cmim units, dummy ring, metal4 shield and via stacks

# MIM lower-left corners of the 4.5 x 5.5 um units, by column and row.
# Units whose bottom plates differ are 1.44 um apart, for the 0.24 um of metal5
# that M5.e asks between wide plates. The kit's deck misses M5.e at 0.21 um when
# both plates are wide, so 1.41 um would pass it.
array set caparray_x {-3 3.14 -2 8.24 -1 14.18 0 20.12 1 26.06 2 32.00 3 37.10}
array set caparray_y {-2 5.07 -1 12.01 0 19.75 1 27.49 2 34.43}

proc caparray_rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc caparray_square {layer x y size} {
    set half [expr {$size / 2.0}]
    caparray_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# MIM edges of a unit, with an offset (0.6 um out to the metal5 plate, 0.2 um in
# to the top contact)
proc caparray_left {column {offset 0}} {
    global caparray_x
    return [expr {$caparray_x($column) + $offset}]
}

proc caparray_right {column {offset 0}} {
    global caparray_x
    return [expr {$caparray_x($column) + 4.5 + $offset}]
}

proc caparray_bottom {row {offset 0}} {
    global caparray_y
    return [expr {$caparray_y($row) + $offset}]
}

proc caparray_top {row {offset 0}} {
    global caparray_y
    return [expr {$caparray_y($row) + 5.5 + $offset}]
}

proc caparray_center {column} {
    return [expr {[caparray_left $column] + 2.25}]
}

proc caparray_role {column row} {
    if {$column == 0 && $row == 0} {return c2}
    if {abs($row) <= 1 && $column == -1} {return c2t}
    if {abs($row) <= 1 && $column == 1} {return cx}
    if {abs($column) == 3 && $row != 0} {return dummy}
    return c1
}

# One generated MIM with its lower-left corner at x y. The generator's bounding
# box is the metal5 plate, 0.6 um beyond the MIM on every side.
proc caparray_mim {name x y width length args} {
    set corner_x [expr {$x - 0.6}]
    set corner_y [expr {$y - 0.6}]
    box $corner_x $corner_y $corner_x $corner_y
    magic::gencell sg13g2::cap_cmim $name w $width l $length doports 0 {*}$args
}

# Contact coverage that leaves a top contact (1.64 um unless given) at one end of a strip
proc caparray_coverage {anchor length {contact 1.64}} {
    return [format "%s%.6f" $anchor [expr {100.0 * $contact / ($length - 0.4)}]]
}

# A unit generated along y and turned, so that its top contact can stop short of
# one end. The generator trims contacts across w only, and extraction reads w and
# l from the drawn MIM, so the unit still matches 4.5 x 5.5.
proc caparray_upright {name x y contact} {
    caparray_mim $name 0 0 5.5 4.5 ccov [caparray_coverage + 5.5 $contact]
    select cell $name
    rotate 90
    move to [expr {$x - 0.6}] [expr {$y - 0.6}]
    select clear
}

# Label beside the via, on bare metal2
proc caparray_label {net x y} {
    set left [expr {$x - 0.25}]
    box $left $y $left $y
    label $net c m2
}

# Stack from a plate down to a 0.60 um metal2 square, through a metal4 pad in
# a hole of the shield. A top plate stack starts with TopVia1 on a metal5 pad.
proc caparray_stack {net x y from_top} {
    box [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    erase m4
    foreach layer {m2 m3 m4} {caparray_square $layer $x $y 0.60}
    foreach layer {via2 via3 via4} {caparray_square $layer $x $y 0.20}
    if {$from_top} {caparray_square via5 $x $y 0.62}
    caparray_label $net $x $y
}

proc draw_caparray {} {
    set width 44.74
    set height 45.0
    set middle [expr {$width / 2.0}]
    set vflt_x 16.46
    set vfl_x 28.28
    set vtw_y 26.37
    set stack_y 18.63

    load caparray

    # units
    foreach column {-3 -2 -1 0 1 2 3} {
        foreach row {-2 -1 0 1 2} {
            set role [caparray_role $column $row]
            set name x${role}_[expr {$column + 3}][expr {$row + 2}]
            set x [caparray_left $column]
            set y [caparray_bottom $row]
            if {$role eq "dummy"} {
                set anchor [expr {$column < 0 ? "+" : "-"}]
                caparray_mim $name $x $y 4.5 5.5 ccov ${anchor}40
            } elseif {$column == 0 && $row == 1} {
                # top contact kept 1.9 um from the bottom edge, clear of C2's tie
                caparray_upright $name $x $y 3.4
            } else {
                caparray_mim $name $x $y 4.5 5.5
            }
        }
    }

    # dummy ring, contacts at the corners
    # The strips along y are 1.64 um wide, so that their metal5 stays 0.3 um
    # inside the cell and the sheets of neighbouring pixels stay apart.
    set ring_bottom [caparray_bottom -2 -2.6]
    set ring_top [caparray_top 2 0.6]
    set ring_left 0.90
    set ring_right [expr {$width - $ring_left - 1.64}]
    set split [expr {($ring_top + 2.0 - $ring_bottom - 0.6) / 2.0}]
    set run [expr {$middle - 0.3 - [caparray_left -3]}]
    foreach {name x y anchor} [list \
        xring_0 [caparray_left -3] $ring_bottom + \
        xring_1 [expr {$middle + 0.3}] $ring_bottom - \
        xring_2 [caparray_left -3] $ring_top + \
        xring_3 [expr {$middle + 0.3}] $ring_top -] {
        caparray_mim $name $x $y $run 2.0 ccov [caparray_coverage $anchor $run]
    }
    foreach {name x y anchor} [list \
        xring_4 $ring_left $ring_bottom - \
        xring_5 $ring_left [expr {$ring_bottom + $split + 0.6}] + \
        xring_6 $ring_right $ring_bottom - \
        xring_7 $ring_right [expr {$ring_bottom + $split + 0.6}] +] {
        caparray_mim $name 0 0 $split 1.64 lmin 1.64 \
            ccov [caparray_coverage $anchor $split]
        select cell $name
        rotate 90
        move to [expr {$x - 0.6}] [expr {$y - 0.6}]
        select clear
    }

    # vfl sheet: rows 2 and -2, the outer columns' upper and lower blocks, columns 0 to 3
    # The left blocks stay open between rows -1, 0 and 1, so that no plate wider
    # than 10 um runs more than 10 um along the vflt island (M5.f). On the right,
    # columns 0 to 3 form one block, since a column drawn apart would run 13.6 um
    # beside a wide plate at 0.24 um.
    set sheet_left [caparray_left -3 -0.6]
    set sheet_right [caparray_right 3 0.6]
    set lower [caparray_bottom -2 -0.6]
    set upper [caparray_top 2 0.6]
    caparray_rect m5 $sheet_left $lower $sheet_right [caparray_top -2 0.6]
    caparray_rect m5 $sheet_left [caparray_bottom 2 -0.6] $sheet_right $upper
    foreach {left right} [list \
        $sheet_left [caparray_right -2 0.6] \
        [caparray_left 0 -0.6] $sheet_right] {
        caparray_rect m5 $left $lower $right [caparray_top -1 0.6]
        caparray_rect m5 $left [caparray_bottom 1 -0.6] $right $upper
    }

    # gaps of columns -1 (vflt island) and 1 (vfl sheet), each with a hole for the vtw stack
    set gaps [list [caparray_top -1 0.6] [caparray_bottom 0 -0.6] \
        [caparray_top 0 0.6] [caparray_bottom 1 -0.6]]
    foreach {column stack hole} [list -1 $vflt_x $vtw_y 1 $vfl_x $vtw_y] {
        set left [caparray_left $column -0.6]
        set right [caparray_right $column 0.6]
        foreach {bottom top} $gaps {
            if {$bottom < $hole && $hole < $top} {
                caparray_rect m5 $left $bottom [expr {$stack - 0.52}] $top
                caparray_rect m5 [expr {$stack + 0.52}] $bottom $right $top
            } else {
                caparray_rect m5 $left $bottom $right $top
            }
        }
    }

    # vsf top plates: columns -2 and 2 whole, column 0 out to rows 2 and -2, joined by those rows
    foreach {column rows} [list -2 {-2 -1 0 1} 0 {-2 1} 2 {-2 -1 0 1}] {
        set center [caparray_center $column]
        foreach row $rows {
            caparray_rect m6 [expr {$center - 0.82}] [caparray_top $row -0.2] \
                [expr {$center + 0.82}] [caparray_bottom [expr {$row + 1}] 0.2]
        }
    }
    foreach row {-2 2} {
        set center [expr {[caparray_bottom $row] + 2.75}]
        foreach column {-2 -1 0 1} {
            caparray_rect m6 [caparray_right $column -0.2] [expr {$center - 0.82}] \
                [caparray_left [expr {$column + 1}] 0.2] [expr {$center + 0.82}]
        }
    }

    # vsf: the outer units of row 0, whole sides joined across the 0.6 um gap
    foreach column {-3 2} {
        caparray_rect m6 [caparray_right $column -0.2] [caparray_bottom 0 0.2] \
            [caparray_left [expr {$column + 1}] 0.2] [caparray_top 0 -0.2]
    }

    # vtw top plates of columns -1 and 1, mirror images
    # Column 1 is joined over its stack, 0.03 um off the column's centre.
    foreach center [list $vflt_x $vfl_x] {
        foreach row {-1 0} {
            caparray_rect m6 [expr {$center - 0.82}] [caparray_top $row -0.2] \
                [expr {$center + 0.82}] [caparray_bottom [expr {$row + 1}] 0.2]
        }
    }

    # C2's bottom plate joins the vfl sheet across the gap below it
    caparray_rect m5 [caparray_left 0 -0.6] [caparray_top -1 0.6] \
        [caparray_right 0 0.6] [caparray_bottom 0 -0.6]

    # C2's top plate (vdiff) to a hole in the gap above it; its stack follows the shield.
    # A strap ending in the gap would be 0.11 um short of MIM.e (TopMetal1 0.6 um from
    # a MIM), so it runs 0.2 um onto the unit above, clear of that unit's contact.
    set tie_x $middle
    caparray_square m5 $tie_x $vtw_y 0.62
    caparray_square via5 $tie_x $vtw_y 0.62
    caparray_rect m6 [expr {$tie_x - 0.82}] [caparray_top 0 -0.2] \
        [expr {$tie_x + 0.82}] [caparray_bottom 1 0.2]

    # dummy top plates to vfl, one TopVia1 at each corner
    set contact_bottom [expr {$ring_bottom + 0.18}]
    set contact_top [expr {$ring_bottom + 1.84}]
    foreach {outer inner side} [list \
        $ring_left [caparray_left -3 0.2] 1 \
        [expr {$width - $ring_left}] [caparray_right 3 -0.2] -1] {
        set edge [expr {$inner + 1.64 * $side}]
        set center [expr {($inner + $edge) / 2.0}]
        caparray_rect m6 $outer $contact_bottom $edge $contact_top
        caparray_rect m6 $inner $contact_bottom $edge [caparray_top -1 -0.2]
        caparray_rect m6 $outer [expr {$height - $contact_top}] $edge [expr {$height - $contact_bottom}]
        caparray_rect m6 $inner [caparray_bottom 1 0.2] $edge [expr {$height - $contact_bottom}]
        caparray_square via5 $center [expr {([caparray_top -2] + [caparray_bottom -1]) / 2.0}] 0.62
        caparray_square via5 $center [expr {([caparray_top 1] + [caparray_bottom 2]) / 2.0}] 0.62
    }

    # vss shield
    caparray_rect m4 0.30 0.30 [expr {$width - 0.30}] [expr {$height - 0.30}]

    # stacks
    caparray_stack vflt $vflt_x $stack_y 0
    # vdiff: from the hole above C2 on metal3, under the shield, to the core's point
    box [expr {$middle - 0.7}] [expr {$vtw_y - 0.7}] [expr {$middle + 0.7}] [expr {$vtw_y + 0.7}]
    erase m4
    foreach layer {m3 m4} {caparray_square $layer $middle $vtw_y 0.60}
    foreach layer {via3 via4} {caparray_square $layer $middle $vtw_y 0.20}
    caparray_rect m3 [expr {$middle - 0.3}] 22.20 [expr {$middle + 0.3}] $vtw_y
    caparray_square m2 $middle 22.50 0.60
    caparray_square via2 $middle 22.50 0.20
    caparray_label vdiff $middle 22.50
    caparray_stack vfl $vfl_x $stack_y 0
    caparray_stack vtw $vflt_x $vtw_y 1
    caparray_stack vtw $vfl_x $vtw_y 1
    caparray_stack vsf 10.55 $vtw_y 1
}


# Top cell: the four blocks in place, supplies, block-to-block wiring and the pin labels

proc top_rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc top_square {layer x y size} {
    set half [expr {$size / 2.0}]
    top_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via2 from a block's metal2 pin up to a metal3 pad
proc top_up {x y} {
    top_square via2 $x $y 0.2
    top_square m3 $x $y 0.44
}

# metal3 wire of width 0.3 through the given points, horizontal and vertical runs only
proc top_wire {args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        top_rect m3 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
            [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
    }
}

# a pin point tied to the metal4 shield, which is vss
proc top_ground {x y} {
    top_up $x $y
    top_square via3 $x $y 0.2
}

proc top_label {net x y} {
    box $x $y $x $y
    label $net c m3
    port make
}

proc draw_pixel {} {
    foreach block {fe core logic caparray} { draw_$block }

    # each block is drawn in the pixel's coordinates: place it where it lies
    foreach block {fe core logic caparray} {
        load $block
        select top cell
        lassign [box values] x1 y1
        load pixel
        box $x1 $y1 $x1 $y1
        getcell $block
    }

    # vss: block pins to the shield; the core's lower pin reaches it a little higher
    foreach {x y} {7.30 20.28  8.60 20.28  26.00 44.15} { top_ground $x $y }
    top_up 14.20 0.38
    top_rect m3 13.95 0.16 14.45 0.80
    top_square via3 14.20 0.60 0.2
    top_label vss 7.30 20.28

    # vdd: up the left edge from the front end, along the bottom, up to the core and the logic
    foreach {x y} {0.55 34.00  16.60 15.70} { top_up $x $y }
    top_wire 0.55 34.00  0.55 1.20  44.25 1.20  44.25 2.40
    top_wire 16.60 1.20  16.60 15.70

    # front end and core pins
    foreach {net x y} {pd 9.42 22.77  vb_pr 3.00 43.17  vcas 5.205 19.90  vs 7.45 27.16
                       vb_sf 9.00 37.94  vb_diff 26.00 21.79  vcasp 24.92 10.33
                       vb_on 26.00 31.57  vb_off 26.00 41.35} {
        top_up $x $y
        top_label $net $x $y
    }

    # logic pins; the logic's vdd pin lies on the supply run
    foreach {net point} $::logic_pins {
        lassign $point x y
        switch $net {
            vss { top_ground $x $y }
            vdd { top_up $x $y }
            ack - vb_refr - nreq_on - nreq_off { top_up $x $y; top_label $net $x $y }
            default { set logic($net) $point }
        }
    }
    top_label vdd 44.25 2.40

    # comparator outputs to the logic, out along the right edge
    foreach {net x y turn} [list c_on 22.37 33.76 42.60  c_off 22.37 43.54 43.40] {
        lassign $logic($net) lx ly
        top_up $x $y
        top_up $lx $ly
        top_wire $x $y  $turn $y  $turn $ly  $lx $ly
    }

    # reset back to the switches, clear of the vtw and vfl stacks
    lassign $logic(rst_b) lx ly
    top_up $lx $ly
    top_up 27.65 14.32
    top_wire $lx $ly  27.30 $ly  27.30 14.32  27.65 14.32
}


draw_pixel
load pixel
select top cell
gds write pixel.gds
quit -noprompt
