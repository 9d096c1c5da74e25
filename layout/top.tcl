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
