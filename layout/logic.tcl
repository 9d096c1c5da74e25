# Handshake and reset logic of cmp_aer, x 35.5 to 44.74 um.
# One device per row, nFETs on the left, pFETs on the right. Horizontal metal1 joins a device to
# vertical metal2 tracks between the columns; vss and vdd run as metal1 rails at the two edges.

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

    # rows, bottom up: name type w l x (pFETs sit 0.205 lower, so channels line up)
    set rows {
        {xi1n nmos 0.15 0.5  xi1p pmos 0.15 0.5}
        {xi2n nmos 0.15 0.13 xi2p pmos 0.15 0.13}
        {xroff nmos 0.3 0.13}
        {xi3n nmos 0.15 0.5  xi3p pmos 0.15 0.5}
        {xron nmos 0.3 0.13}
        {xi4n nmos 0.15 0.13 xi4p pmos 0.15 0.13}
        {xpu pmos 0.15 1}
        {xrf nmos 0.5 4}
        {xcr nmos 2.2 1}
        {xi5n nmos 0.15 0.13}
        {xslow pmos 0.15 4}
        {xnslow nmos 0.5 4}
        {xpslow pmos 0.15 4}
        {xi6n nmos 0.15 0.13 xi6p pmos 0.15 0.13}
    }
    set y 3.0
    foreach row $rows {
        set top $y
        foreach {name type w l} $row {
            if {$type eq "nmos"} {
                logic_dev nmos $name $nx $y $w $l
            } else {
                set x [expr {$l >= 4 ? $plong : $px}]
                logic_dev pmos $name $x [expr {$y - 0.205}] $w $l
            }
            set top [expr {max($top, [lindex $::logic_t($name,box) 3])}]
        }
        set y [expr {$top + 1.0}]
    }
    set ytop $y

    # inverters: input on the gate line, output between the columns
    foreach {n p in out} [list xi1n xi1p $C $A  xi2n xi2p $A $B  xi3n xi3p $C $A \
                               xi4n xi4p $C $B  xi6n xi6p $B $D] {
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
    logic_track $B [expr {[ly xi4n S] - $e}] [expr {[ly xpu G] + $e}]
    logic_track $B [expr {[ly xi5n S] - $e}] [expr {[ly xi6n G] + 0.6}]
    logic_track $C [expr {[ly xi1n G] - 0.6}] [expr {[ly xi1n G] + $e}]
    logic_track $C [expr {[ly xi3n G] - 0.6}] [expr {[ly xi3n G] + $e}]
    logic_track $C [expr {[ly xi4n G] - 0.6}] [expr {[ly xi4n G] + $e}]
    logic_track $C [expr {[ly xrf G] - $e}] [expr {[ly xnslow G] + 0.6}]
    logic_track $D [expr {[ly xroff S] - $e}] [expr {[ly xroff S] + 0.6}]
    logic_track $D [expr {[ly xron S] - $e}] [expr {[ly xron S] + 0.6}]
    logic_track $D [expr {[ly xslow G] - $e}] [expr {[ly xpslow G] + $e}]
    logic_track $D [expr {[ly xi6n S] - $e}] [expr {[ly xi6n S] + 0.6}]

    # rails with their taps; the n-well is broken only by the two long nFET rows
    logic_box metal1 [expr {$vss_x - 0.2}] 2.0 [expr {$vss_x + 0.2}] [expr {$ytop + 0.5}]
    logic_box psubdiff [expr {$vss_x - 0.17}] 2.2 [expr {$vss_x + 0.17}] [expr {$ytop + 0.3}]
    logic_box psubdiffcont [expr {$vss_x - 0.08}] 2.3 [expr {$vss_x + 0.08}] [expr {$ytop + 0.2}]
    logic_box metal1 [expr {$vdd_x - 0.2}] 2.0 [expr {$vdd_x + 0.2}] [expr {$ytop + 0.5}]
    set wells [list [list xi1p xpu] [list xslow xslow] [list xpslow xi6p]]
    foreach pair $wells {
        lassign $pair first last
        set y1 [expr {[lindex $::logic_t($first,box) 1]}]
        set y2 [expr {[lindex $::logic_t($last,box) 3]}]
        logic_box nwell $px $y1 44.7 $y2
        logic_box nsubdiff [expr {$vdd_x - 0.17}] [expr {$y1 + 0.3}] [expr {$vdd_x + 0.17}] [expr {$y2 - 0.3}]
        logic_box nsubdiffcont [expr {$vdd_x - 0.08}] [expr {$y1 + 0.4}] [expr {$vdd_x + 0.08}] [expr {$y2 - 0.4}]
    }
    foreach name {xslow xpslow} {
        lassign $::logic_t($name,box) x1 y1 x2 y2
        logic_box nwell $x1 [expr {$y1 - 0.8}] 44.7 [expr {$y2 + 0.2}]
    }
    lassign $::logic_t(xslow,box) x1 y1 x2 y2
    logic_box nsubdiff [expr {$vdd_x - 0.17}] [expr {$y1 - 0.5}] [expr {$vdd_x + 0.17}] [expr {$y2 - 0.1}]
    logic_box nsubdiffcont [expr {$vdd_x - 0.08}] [expr {$y1 - 0.4}] [expr {$vdd_x + 0.08}] [expr {$y2 - 0.2}]

    # pin points for the level above
    set ::logic_pins [list \
        c_off [list $C [ly xi1n G]] c_on [list $C [ly xi3n G]] ack [list $C [ly xi4n G]] \
        vb_refr [list $C [expr {[ly xnslow G] + 0.4}]] \
        nreq_off [list $D [expr {[ly xroff S] + 0.35}]] nreq_on [list $D [expr {[ly xron S] + 0.35}]] \
        rst [list $D [expr {[ly xi6n S] + 0.35}]] rst_b [list $B [expr {[ly xi6n G] + 0.35}]] \
        vss [list $vss_x 2.4] vss [list $vss_x [expr {$ytop + 0.1}]] \
        vdd [list $vdd_x 2.4] vdd [list $vdd_x [expr {$ytop + 0.1}]]]
    foreach x [list $vss_x $vdd_x] {
        foreach yp [list 2.4 [expr {$ytop + 0.1}]] {
            logic_box via1 [expr {$x - 0.1}] [expr {$yp - 0.1}] [expr {$x + 0.1}] [expr {$yp + 0.1}]
            logic_box metal2 [expr {$x - 0.3}] [expr {$yp - 0.3}] [expr {$x + 0.3}] [expr {$yp + 0.3}]
        }
    }
}
