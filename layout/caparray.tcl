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
    # than 10 um runs more than 10 um along the vtw island (M5.f). On the right,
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

    # gaps of columns -1 (vtw island) and 1 (vfl sheet), each with a hole for a top plate stack
    set gaps [list [caparray_top -1 0.6] [caparray_bottom 0 -0.6] \
        [caparray_top 0 0.6] [caparray_bottom 1 -0.6]]
    foreach {column stack hole} [list -1 $vflt_x $stack_y 1 $vfl_x $vtw_y] {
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

    # vflt (column -1) and vtw (column 1) top plates, mirror images
    # Column 1 is joined over its stack, 0.03 um off the column's centre.
    foreach center [list $vflt_x $vfl_x] {
        foreach row {-1 0} {
            caparray_rect m6 [expr {$center - 0.82}] [caparray_top $row -0.2] \
                [expr {$center + 0.82}] [caparray_bottom [expr {$row + 1}] 0.2]
        }
    }

    # C2's top plate down to the vfl sheet, on a metal5 tab of the unit above
    # A strap ending in the gap would be 0.11 um short of MIM.e (TopMetal1 0.6 um
    # from a MIM), so it runs 0.2 um onto the unit above, clear of that unit's contact.
    set tie_x $middle
    caparray_rect m5 [expr {$tie_x - 0.31}] [expr {$vtw_y - 0.31}] \
        [expr {$tie_x + 0.31}] [caparray_bottom 1 -0.6]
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
    caparray_stack vflt $vflt_x $stack_y 1
    caparray_stack vfl $vfl_x $stack_y 0
    caparray_stack vdiff $middle 22.50 0
    caparray_stack vtw $vflt_x $vtw_y 0
    caparray_stack vtw $vfl_x $vtw_y 1
    caparray_stack vsf 10.55 $vtw_y 1
}
