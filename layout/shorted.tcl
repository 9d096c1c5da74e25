# usage: tclsh layout/shorted.tcl IN.spice OUT.spice
# The extracted pixel for the benches: Magic's netlist less the MIM dummies whose two plates are
# one net. They carry no current, but the kit model's series resistor on the top plate makes
# ngspice's transient gather charge on the net they sit on, which is the floating node.

proc shorted_mim {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 4 || ![string match {[Xx]*} [lindex $words 0]]} { return 0 }
    if {[lindex $words 3] ne "cap_cmim"} { return 0 }
    return [expr {[lindex $words 1] eq [lindex $words 2]}]
}

proc filter_netlist {text} {
    set kept {}
    set dropped 0
    set subckts 0
    set previous ""
    foreach line [split $text \n] {
        if {[string match {+*} $line]} {
            error "continuation line after '$previous': not handled"
        }
        if {[regexp -nocase {^\s*\.subckt\s} $line]} { incr subckts }
        if {[shorted_mim $line]} {
            incr dropped
        } else {
            lappend kept $line
        }
        set previous $line
    }
    if {$subckts != 1} { error "expected one .subckt, found $subckts" }
    return [list [join $kept \n] $dropped]
}

if {[info exists argv0] && [file tail $argv0] eq "shorted.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/shorted.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv in out
    set f [open $in r]
    set text [read $f]
    close $f
    lassign [filter_netlist $text] kept dropped
    set f [open $out w]
    puts $f "* written by layout/shorted.tcl from $in: $dropped shorted MIM dummies left out"
    puts -nonewline $f $kept
    close $f
    puts "$out: $dropped shorted MIM dummies left out"
}
