#!/usr/bin/env tclsh
# Writes the characteristics table of doc/datasheet.md from a sign-off run's spec/table.md and
# spec/values.csv. usage: tclsh doc/datasheet.tcl RUN_LABEL ?RUN_FOLDER?

set label [lindex $argv 0]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/signoff/pixel"}]
if {$label eq ""} {
    puts stderr "usage: tclsh doc/datasheet.tcl RUN_LABEL ?RUN_FOLDER?"
    exit 2
}

proc slurp {path} {
    if {![file readable $path]} {
        puts stderr "cannot read $path"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# rows in the table's order (the locked limits first): name and 'about' text
set order {}
foreach path {signoff/pixel.limits.toml signoff/pixel.toml} {
    set name ""
    set spec 0
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
            set name ""
            set spec [expr {$table eq "spec"}]
        }
        if {!$spec} continue
        if {[regexp {^name = "([^"]+)"} $line -> value]} { set name $value }
        if {$name ne "" && [regexp {^about = "([^"]+)"} $line -> about]} { lappend order $name $about }
        if {$name ne "" && [regexp {^figure = "([^".]+)\.} $line -> bench]} { dict set benches $name $bench }
    }
}

# per row and corner: least and greatest value, and the netlist
set values {}
foreach line [lrange [split [slurp [file join $folder spec values.csv]] \n] 1 end] {
    if {[string trim $line] eq ""} continue
    lassign [split $line ,] row where value unit netlist
    set corner [lindex $where 0]
    if {[dict exists $values $row $corner]} {
        lassign [dict get $values $row $corner] low high
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    } else {
        lassign [list $value $value] low high
    }
    dict set values $row $corner [list $low $high]
    dict set netlists $row $netlist
}

proc show {number} {
    if {$number == 0} { return 0 }
    return [format %.3g $number]
}

set corners {tt ss_cold ff_hot}
set lines [list "| Parameter | Limit | tt | ss_cold | ff_hot | Unit | Source | Status |" \
               "|---|---|---|---|---|---|---|---|"]
foreach line [split [slurp [file join $folder spec table.md]] \n] {
    set cells [lrange [split $line |] 1 end-1]
    if {[llength $cells] != 8} continue
    lassign [lmap cell $cells {string trim $cell}] about limit worst unit where least greatest status
    if {$about eq "Row" || [string match ---* $about]} continue
    set row ""
    set index 0
    foreach {name text} $order {
        if {$text eq $about || $text eq [string map {" (stretch)" ""} $about]} {
            set row $name
            set order [lreplace $order $index [expr {$index + 1}]]
            break
        }
        incr index 2
    }
    set cells [list $about $limit]
    foreach corner $corners {
        if {$row ne "" && [dict exists $values $row $corner]} {
            lassign [dict get $values $row $corner] low high
            lappend cells [expr {$low == $high ? [show $low] : "[show $low] to [show $high]"}]
        } else {
            lappend cells ""
        }
    }
    set bench [expr {$row ne "" && [dict exists $benches $row] ? [dict get $benches $row] : ""}]
    if {$row eq "r7_model_off"} {
        set source "model against extracted layout"
    } elseif {$bench eq "model"} {
        set source "model (block runs)"
    } elseif {$row ne "" && [dict exists $netlists $row] && [dict get $netlists $row] eq "schematic"} {
        set source "schematic"
    } else {
        set source "extracted layout"
    }
    lappend cells $unit $source $status
    lappend lines "| [join $cells { | }] |"
}

# the model bench's figures at each corner, as its command printed them
set model_rows {
    front_end_gain_mv  mV   "front-end gain to vsf, per unit of ln I"
    front_end_band_hz  Hz   "front-end band, -3 dB"
    diff_gain_off      ""   "differencing gain, vdiff over vsf, toward OFF"
    diff_gain_on       ""   "differencing gain, vdiff over vsf, toward ON"
    trip_off_mv        mV   "reset level to the OFF trip"
    trip_on_mv         mV   "reset level to the ON trip"
    leak_mv_per_s      mV/s "drift of vdiff after the reset, + toward ON"
    refractory_us      us   "ack falling to the reset's release"
    theta_off_pct      %    "OFF threshold, trip over gain"
    theta_on_pct       %    "ON threshold, trip over gain"
    off_model_pct      %    "the model's OFF threshold, searched as the pixel's"
    off_pixel_pct      %    "the extracted pixel's OFF threshold, same search"
    off_error_pct      %    "row 7: the difference"
}
set figures {}
foreach corner $corners {
    set logs [glob -nocomplain [file join $folder spec model ${corner}_* command.log]]
    foreach log $logs {
        foreach line [split [slurp $log] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $corner $name $value }
        }
    }
}
set model_lines [list "| figure | tt | ss_cold | ff_hot | unit | meaning |" "|---|---|---|---|---|---|"]
foreach {name unit meaning} $model_rows {
    set cells [list $name]
    foreach corner $corners {
        lappend cells [expr {[dict exists $figures $corner $name] ? [dict get $figures $corner $name] : ""}]
    }
    lappend model_lines "| [join [concat $cells [list $unit $meaning]] { | }] |"
}

# each table replaces what lies between its markers
proc fill {text begin end body} {
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        puts stderr "doc/datasheet.md: no markers '$begin'"
        exit 1
    }
    return "[string range $text 0 [expr {$first - 1}]]$begin\n$body\n[string range $text $last end]"
}
set path doc/datasheet.md
set text [slurp $path]
set text [fill $text "<!-- characteristics: written by doc/datasheet.tcl -->" "<!-- end of characteristics -->" \
    "From `signoff run signoff/pixel.toml` of $label. A blank corner has no row there or gave no figure.\n\n[join $lines \n]"]
set text [fill $text "<!-- model figures: written by doc/datasheet.tcl -->" "<!-- end of model figures -->" \
    "From the model bench of the same run, at 20 pA.\n\n[join $model_lines \n]"]
set channel [open $path w]
puts -nonewline $channel $text
close $channel
puts "$path: [expr {[llength $lines] - 2}] rows and the model's figures from $folder"
