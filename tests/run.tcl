# usage: tclsh tests/run.tcl ?case.spice ...?
# Cases: tests/cases/*.spice run by ngspice -b, judged by their '* expect:' line;
# tests/cases/netlists/*.spice are wrong netlists the structure checks must reject;
# tests/cases/model/cases.txt runs the model in Icarus and Verilator.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set time_limit 60
set benches [file join $root benches]
set work [file join $root build tests]

# leaf port order, the pixel's contract with its leaves
set ports {
    photoreceptor {vdd vss pd vpr vb_pr vcas}
    preamp        {vdd vss vpr vpre vs}
    sf            {vdd vss vpre vsf vb_sf}
    diffamp       {vdd vss vsf vdiff rst_b vb_diff vcasp}
    cmp_aer       {vdd vss vdiff ack nreq_on nreq_off rst_b vb_on vb_off vb_refr}
}
set kit_models {sg13_lv_nmos sg13_lv_pmos cap_cmim cparasitic}

# ngspice output that means the run failed, whatever the exit code
set error_res {
    {(?i)^\s*error\y}
    {(?i)\yfatal\y}
    {(?i)simulation\(s\) aborted}
    {(?i)timestep too small}
    {(?i)no simulations run}
}

set results {}
proc report {verdict name text} {
    global results
    lappend results [list $verdict $name $text]
}

# ---- reading

proc slurp {path} {
    set f [open $path r]
    set s [read $f]
    close $f
    return $s
}

# SPICE lines with '+' continuations joined
proc spice_lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $out]} {
            lset out end "[lindex $out end] $rest"
        } else {
            lappend out $line
        }
    }
    return $out
}

proc is_number {s} {
    expr {[string is double -strict $s] && ![string match -nocase *nan* $s] && ![string match -nocase *inf* $s]}
}

# expect line: {figures {name value ...}} or {error text}
proc read_expect {path} {
    set found {}
    foreach line [split [slurp $path] \n] {
        if {![regexp -nocase {^\*\s*expect:\s*(.*?)\s*$} $line -> body]} continue
        if {[llength $found]} { error "more than one expect line" }
        if {[regexp -nocase {^error(?:\s+(.*))?$} $body -> text]} {
            set found [list error $text]
            continue
        }
        set figs {}
        foreach item [regexp -all -inline {\S+} $body] {
            if {![regexp {^(\w+)=(\S+)$} $item -> k v] || ![is_number $v]} {
                error "unreadable expectation '$item'"
            }
            if {[dict exists $figs $k]} { error "figure $k expected twice" }
            dict set figs $k $v
        }
        if {![dict size $figs]} { error "empty expect line" }
        set found [list figures $figs]
    }
    if {![llength $found]} { error "no '* expect:' line" }
    return $found
}

# '.include NAME' inside .control replaced by benches/NAME, as the sign-off tool does
proc inline_deck {path} {
    global benches
    set out {}
    set in_control 0
    foreach line [split [slurp $path] \n] {
        set t [string trim $line]
        if {[regexp -nocase {^\.control\y} $t]} { set in_control 1 }
        if {[regexp -nocase {^\.endc\y} $t]} { set in_control 0 }
        if {$in_control && [regexp -nocase {^\.inc(?:lude)?\s+(\S+)\s*$} $t -> name]} {
            set name [string trim $name {"'}]
            set inc [file join $benches $name]
            if {![file isfile $inc]} {
                error "Error: include file $name not found in benches/"
            }
            lappend out "* ---- $name"
            lappend out {*}[split [string trimright [slurp $inc] \n] \n]
            lappend out "* ---- end $name"
            continue
        }
        lappend out $line
    }
    return [join $out \n]\n
}

# ---- running ngspice

proc on_output {chan} {
    global run_state
    append run_state(out) [read $chan]
    if {[eof $chan]} { set run_state(done) eof }
}

# status: ok | exit N | killed SIG | timeout | missing; out: merged output
proc run_ngspice {deck} {
    global run_state time_limit
    if {[auto_execok ngspice] eq ""} { return [list missing "ngspice not on PATH"] }
    array unset run_state
    set run_state(out) ""
    set run_state(done) ""
    set dir [file dirname $deck]
    set here [pwd]
    cd $dir
    set rc [catch {open |[list ngspice -b [file tail $deck] < /dev/null 2>@1] r} chan]
    cd $here
    if {$rc} { return [list missing $chan] }
    fconfigure $chan -blocking 0
    fileevent $chan readable [list on_output $chan]
    set timer [after [expr {$time_limit * 1000}] {set run_state(done) timeout}]
    vwait run_state(done)
    after cancel $timer
    set status ok
    if {$run_state(done) eq "timeout"} {
        set status timeout
        foreach p [pid $chan] { catch {exec kill -KILL $p} }
    }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { if {$status eq "ok"} { set status [list exit [lindex $code 2]] } }
            CHILDKILLED { if {$status eq "ok"} { set status [list killed [lindex $code 2]] } }
            default     { if {$status eq "ok"} { set status [list exit ?] } }
        }
    }
    return [list $status $run_state(out)]
}

proc error_lines {out} {
    global error_res
    set hits {}
    foreach line [split $out \n] {
        foreach re $error_res {
            if {[regexp $re $line]} { lappend hits [string trim $line]; break }
        }
    }
    return $hits
}

# printed figures 'name = value'; a figure printed twice or not as a number is unreadable
proc read_figures {out names} {
    set got {}
    set bad {}
    foreach line [split $out \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> k v]} continue
        if {$k ni $names} continue
        if {![is_number $v]} { lappend bad "unreadable line '[string trim $line]'"; continue }
        if {[dict exists $got $k]} { lappend bad "$k printed twice"; continue }
        dict set got $k $v
    }
    return [list $got $bad]
}

proc check_case {path} {
    global work
    set name [file rootname [file tail $path]]
    if {[catch {read_expect $path} expect]} {
        return [list FAIL $name $expect]
    }
    lassign $expect kind want
    # a deck that can't be put together is an error of the run
    if {[catch {inline_deck $path} deck]} {
        set status {exit inline}
        set out $deck
    } else {
        file mkdir $work
        set dpath [file join $work $name.spice]
        set f [open $dpath w]
        puts -nonewline $f $deck
        close $f
        lassign [run_ngspice $dpath] status out
    }
    switch -- [lindex $status 0] {
        missing { return [list FAIL $name "can't run: $out"] }
        timeout { return [list FAIL $name "time-out after $::time_limit s"] }
        killed  { return [list FAIL $name "ngspice crashed ([lindex $status 1])"] }
    }
    set errs [error_lines $out]
    set failed [expr {[llength $errs] || $status ne "ok"}]
    if {$kind eq "error"} {
        if {!$failed} { return [list FAIL $name "expected an error, the run succeeded"] }
        if {$want ne ""} {
            foreach e $errs {
                if {[string match -nocase *$want* $e]} { return [list PASS $name "error: $e"] }
            }
            return [list FAIL $name "expected an error naming '$want', got: [join [lrange $errs 0 2] { | }] (status $status)"]
        }
        return [list PASS $name "error: [lindex $errs 0]"]
    }
    if {$failed} {
        set why [expr {[llength $errs] ? [join [lrange $errs 0 2] { | }] : "ngspice status $status"}]
        return [list FAIL $name "run failed: $why"]
    }
    lassign [read_figures $out [dict keys $want]] got bad
    set diffs $bad
    dict for {k v} $want {
        if {![dict exists $got $k]} { lappend diffs "$k not printed"; continue }
        set g [dict get $got $k]
        if {abs($g - $v) > 1e-6 * max(1.0, abs($v))} { lappend diffs "$k=[format %g $g] (expected $v)" }
    }
    if {[llength $diffs]} { return [list FAIL $name [join $diffs {; }]] }
    set shown {}
    dict for {k v} $got { lappend shown "$k=[format %g $v]" }
    return [list PASS $name [join $shown]]
}

# ---- structure

proc netlist_cells {} {
    set text [slurp mk/netlist.mk]
    regsub -all {\\\n} $text { } text
    if {![regexp -line {^NETLIST_CELLS\s*:?=\s*(.*)$} $text -> cells]} {
        error "mk/netlist.mk: no NETLIST_CELLS"
    }
    return [regexp -all -inline {\S+} $cells]
}

# {name ports} of the first .subckt, and device lines {first model line}
proc parse_subckt {text} {
    set head {}
    set devices {}
    set others {}
    foreach line [spice_lines $text] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set toks [regexp -all -inline {\S+} $t]
        set first [string tolower [lindex $toks 0]]
        if {$first eq ".subckt"} {
            if {[llength $head]} { lappend others "second .subckt: $t"; continue }
            set pins {}
            foreach p [lrange $toks 2 end] {
                if {[string first = $p] >= 0} break
                lappend pins $p
            }
            set head [list [lindex $toks 1] $pins]
            continue
        }
        if {$first in {.ends .end}} continue
        if {[string index $first 0] eq "."} { lappend others $t; continue }
        set model ""
        foreach tok [lrange $toks 1 end] {
            if {[string first = $tok] >= 0} break
            set model $tok
        }
        lappend devices [list $first $model $toks $t]
    }
    return [list $head $devices $others]
}

# leaf: port order and kit-only devices; returns a list of faults
proc leaf_faults {leaf text} {
    global ports kit_models
    lassign [parse_subckt $text] head devices others
    set faults {}
    if {![llength $head]} { return [list "no .subckt"] }
    lassign $head sname pins
    if {$sname ne $leaf} { lappend faults ".subckt $sname, not $leaf" }
    if {![dict exists $ports $leaf]} {
        lappend faults "$leaf has no port order in the table"
    } elseif {$pins ne [dict get $ports $leaf]} {
        lappend faults "port order '$pins', expected '[dict get $ports $leaf]'"
    }
    if {![llength $devices]} { lappend faults "no devices" }
    foreach d $devices {
        lassign $d first model toks t
        set c [string index $first 0]
        if {$c in {r c l v i e f g h b}} {
            lappend faults "ideal element: $t"
        } elseif {$c ne "x"} {
            lappend faults "not a kit subcircuit: $t"
        } elseif {[string tolower $model] ni $kit_models} {
            lappend faults "model '$model' is not a kit model: $t"
        }
    }
    foreach o $others { lappend faults "unexpected line: $o" }
    return $faults
}

# pixel: each leaf once, with the nets named as its ports; every pin used
proc pixel_faults {text} {
    global ports
    lassign [parse_subckt $text] head devices others
    if {![llength $head]} { return [list "no .subckt"] }
    lassign $head sname pins
    set faults {}
    if {$sname ne "pixel"} { lappend faults ".subckt $sname, not pixel" }
    set used {}
    set count {}
    foreach d $devices {
        lassign $d first model toks t
        if {[string index $first 0] ne "x"} continue
        set nets [lrange $toks 1 end]
        set i [lsearch -exact $nets $model]
        set nets [lrange $nets 0 [expr {$i - 1}]]
        lappend used {*}$nets
        if {![dict exists $ports $model]} continue
        dict incr count $model
        if {$nets ne [dict get $ports $model]} {
            lappend faults "$first ($model) gets '$nets', expected '[dict get $ports $model]'"
        }
    }
    dict for {leaf p} $ports {
        if {![dict exists $count $leaf]} {
            lappend faults "$leaf not instantiated"
        } elseif {[dict get $count $leaf] != 1} {
            lappend faults "$leaf instantiated [dict get $count $leaf] times"
        }
    }
    foreach p $pins {
        if {$p ni $used} { lappend faults "pin $p reaches no leaf" }
    }
    return $faults
}

proc check_structure {} {
    global ports
    if {[catch {netlist_cells} cells]} {
        report FAIL netlist:cells $cells
        set cells {}
    } else {
        set missing {}
        dict for {leaf p} $ports { if {$leaf ni $cells} { lappend missing $leaf } }
        if {[llength $missing]} {
            report FAIL netlist:cells "not in mk/netlist.mk: $missing"
        } else {
            report PASS netlist:cells [join $cells]
        }
    }
    foreach leaf $cells {
        set path build/netlist/$leaf.spice
        if {![file isfile $path]} {
            report FAIL netlist:$leaf "$path missing (run make netlists)"
            continue
        }
        if {![file isfile cells/$leaf.sch]} {
            report FAIL netlist:$leaf "cells/$leaf.sch missing"
            continue
        }
        set faults [leaf_faults $leaf [slurp $path]]
        if {[llength $faults]} {
            report FAIL netlist:$leaf [join $faults {; }]
        } else {
            report PASS netlist:$leaf "ports [dict get $ports $leaf]; kit devices only"
        }
    }
    if {![file isfile cells/pixel.spice]} {
        report FAIL netlist:pixel "cells/pixel.spice missing"
    } else {
        set faults [pixel_faults [slurp cells/pixel.spice]]
        if {[llength $faults]} {
            report FAIL netlist:pixel [join $faults {; }]
        } else {
            report PASS netlist:pixel "each leaf once, nets in port order"
        }
    }
}

# wrong netlists the checks must reject: '* expect: reject TEXT'
proc check_rejects {dir} {
    foreach path [lsort [glob -nocomplain -directory $dir *.spice]] {
        set name netlists/[file rootname [file tail $path]]
        set text [slurp $path]
        if {![regexp -line -nocase {^\*\s*expect:\s*reject\s+(.+?)\s*$} $text -> want]} {
            report FAIL $name "no '* expect: reject TEXT' line"
            continue
        }
        if {[regexp -line -nocase {^\s*\.subckt\s+pixel\y} $text]} {
            set faults [pixel_faults $text]
        } else {
            set leaf [lindex [lindex [parse_subckt $text] 0] 0]
            set faults [leaf_faults $leaf $text]
        }
        set hit ""
        foreach f $faults { if {[string match -nocase *$want* $f]} { set hit $f; break } }
        if {$hit ne ""} {
            report PASS $name "rejected: $hit"
        } elseif {[llength $faults]} {
            report FAIL $name "rejected for another reason: [join $faults {; }]"
        } else {
            report FAIL $name "accepted; expected a fault naming '$want'"
        }
    }
}

# ---- known misses: name<TAB>reason

proc read_misses {} {
    set misses {}
    set path tests/known_misses.txt
    if {![file exists $path]} { return $misses }
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([^\t]+)\t+(\S.*)$} $line -> n why]} {
            report FAIL known_misses "unreadable line '$line' (name, tab, reason)"
            continue
        }
        dict set misses [string trim $n] $why
    }
    return $misses
}

# ---- extraction filter (layout/shorted.tcl)

proc check_filter {dir} {
    source layout/shorted.tcl
    set path [file join $dir dummies.spice]
    if {[catch {lassign [filter_netlist [slurp $path]] kept dropped} err]} {
        report FAIL filter/dummies "error: $err"
    } else {
        set left [lmap l [split $kept \n] {lindex [regexp -all -inline {\S+} $l] 0}]
        if {$dropped == 2 && "X0" ni $left && "x3" ni $left && "X1" in $left && "X2" in $left
                && "C0" in $left} {
            report PASS filter/dummies "2 shorted MIMs left out, the MIM, the nFET and the wire capacitance kept"
        } else {
            report FAIL filter/dummies "dropped $dropped, kept [join $left]"
        }
    }
    foreach name {continued no_subckt} {
        if {[catch {filter_netlist [slurp [file join $dir $name.spice]]} err]} {
            report PASS filter/$name "rejected: $err"
        } else {
            report FAIL filter/$name "accepted"
        }
    }
}

# ---- model (model/pixel_model.sv) in both simulators

proc model_builds {} {
    global root work
    set dir [file join $work model]
    file mkdir $dir
    set sources [list [file join $root model pixel_model.sv] [file join $root model pixel_model_tb.sv]]
    set runs {}
    if {[catch {exec iverilog -g2012 -o [file join $dir model.vvp] {*}$sources 2>@1} err]} {
        report FAIL model/icarus_build "iverilog: $err"
    } else {
        dict set runs icarus [list vvp -n [file join $dir model.vvp]]
    }
    if {[catch {exec verilator --binary --timing -Wno-fatal -Wno-lint --top-module pixel_model_tb \
            -Mdir [file join $dir verilator] -o model {*}$sources 2>@1} err]} {
        report FAIL model/verilator_build "verilator: [string range $err end-400 end]"
    } else {
        dict set runs verilator [list [file join $dir verilator model]]
    }
    return $runs
}

# one case in one simulator: {ok text}
proc model_case {command params plusargs expect} {
    set failed [catch {exec {*}$command +pixel_params=$params {*}$plusargs 2>@1} out]
    if {[lindex $expect 0] eq "fails"} {
        set want [lindex $expect 1]
        if {!$failed} { return [list 0 "ran to the end; expected to stop with '$want'"] }
        if {[string first $want $out] < 0} { return [list 0 "stopped without '$want': [string range $out 0 200]"] }
        return [list 1 "stopped: $want"]
    }
    if {$failed} { return [list 0 "failed: [string range $out 0 300]"] }
    set seen {}
    foreach {name op value} $expect {
        if {![regexp -line "^$name = (\\S+)\$" $out -> got] || ![is_number $got]} {
            return [list 0 "no $name in the output"]
        }
        if {![expr "\$got $op \$value"]} {
            return [list 0 "$name = $got, expected $op $value"]
        }
        if {"$name=$got" ni $seen} { lappend seen "$name=$got" }
    }
    return [list 1 [join $seen " "]]
}

proc check_model {dir} {
    set runs [model_builds]
    set table [file join $dir cases.txt]
    if {![file exists $table]} {
        report FAIL model/cases "$table missing"
        return
    }
    foreach line [split [slurp $table] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[catch {lassign $line name params plusargs expect} err] || [llength $line] != 4} {
            report FAIL model/cases "unreadable line '$line'"
            continue
        }
        set verdicts {}
        set ok 1
        foreach simulator {icarus verilator} {
            if {![dict exists $runs $simulator]} {
                set ok 0
                lappend verdicts "$simulator: not built"
                continue
            }
            lassign [model_case [dict get $runs $simulator] [file join $dir $params] $plusargs $expect] good text
            set ok [expr {$ok && $good}]
            lappend verdicts "$simulator: $text"
        }
        report [expr {$ok ? "PASS" : "FAIL"}] model/$name [join $verdicts "; "]
    }
}

# ---- main

set cases $argv
if {![llength $cases]} {
    set cases [lsort [glob -nocomplain -directory tests/cases *.spice]]
    if {![llength $cases]} { report FAIL cases "no tests/cases/*.spice" }
}
foreach path $cases {
    if {![file isfile $path]} {
        report FAIL [file rootname [file tail $path]] "$path missing"
        continue
    }
    if {[catch {check_case $path} r]} {
        set r [list FAIL [file rootname [file tail $path]] "runner error: $r"]
    }
    report {*}$r
}
check_structure
check_rejects tests/cases/netlists
check_filter tests/cases/extracted
check_model tests/cases/model

set misses [read_misses]
set passed 0
set failed 0
set hard 0
set names {}
foreach r $results {
    lassign $r verdict name text
    lappend names $name
    if {$verdict eq "PASS"} {
        if {[dict exists $misses $name]} {
            puts "FAIL $name: listed in tests/known_misses.txt but passes ($text)"
            incr failed
            incr hard
            continue
        }
        puts "PASS $name: $text"
        incr passed
    } elseif {[dict exists $misses $name]} {
        puts "MISS $name: $text ([dict get $misses $name])"
        incr failed
    } else {
        puts "FAIL $name: $text"
        incr failed
        incr hard
    }
}
if {![llength $argv]} {
    dict for {n why} $misses {
        if {$n ni $names} {
            puts "FAIL known_misses: '$n' is no test"
            incr failed
            incr hard
        }
    }
}
puts "$passed passed, $failed failed"
exit [expr {$hard ? 1 : 0}]
