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
