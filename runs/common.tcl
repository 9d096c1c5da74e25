# Shared by the sweep scripts in runs/: file reading, the ngspice lines that void a run, a job queue.

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# ngspice lines that void a run, as in the sign-off
set error_re {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|no such command}

# Runs 'start ITEM' (which returns a pipe) for each item, at most JOBS at a time, and
# 'finish PIPE ITEM' as each ends. The oldest run is waited on first: every run ends, so waiting
# on each in turn is enough.
proc run_queue {queue jobs start finish} {
    set running {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set item [lindex $queue 0]
            set queue [lrange $queue 1 end]
            dict set running [{*}$start {*}$item] $item
        }
        set chan [lindex [dict keys $running] 0]
        set item [dict get $running $chan]
        dict unset running $chan
        {*}$finish $chan {*}$item
    }
}

# One run of a signoff sim folder again in DIR with OPTIONS (an .options line) after the sign-off's
# own, from its deck, cells and start-up file; returns the pipe of its ngspice
proc rerun_with {run spiceinit dir options} {
    file delete -force $dir
    file mkdir $dir
    file copy -force [file join $run cells.spice] $dir
    file copy -force $spiceinit $dir
    set deck [slurp [file join $run run.sp]]
    set at [string first "\n.control" $deck]
    if {$at < 0} { error "no .control in [file join $run run.sp]" }
    set fh [open [file join $dir run.sp] w]
    puts -nonewline $fh "[string range $deck 0 $at]$options\n[string range $deck [expr {$at + 1}] end]"
    close $fh
    return [open [list | sh -c "cd [file normalize $dir] && ngspice -b run.sp > run.log 2>&1; true"] r]
}
