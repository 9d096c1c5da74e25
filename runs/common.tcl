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
