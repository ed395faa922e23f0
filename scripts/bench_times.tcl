# Bench run times
set folder [lindex $argv 0]
if {$argc != 1 || ![file isdirectory [file join $folder spec]]} {
    puts stderr "bench_times: usage: tclsh scripts/bench_times.tcl build/signoff/NAME (a folder holding spec/)"
    exit 1
}

# Time one run from its command line to its log
# signoff writes NAME.log.cmd as a run starts and NAME.log as it ends, with
# NAME run for a deck and command for a command bench. Older folders have
# only the deck, run.sp, for the start.
proc run_seconds {run} {
    foreach {start end} {run.log.cmd run.log command.log.cmd command.log run.sp run.log} {
        set start [file join $run $start]
        set end [file join $run $end]
        if {[file exists $start] && [file exists $end]} {
            return [expr {[file mtime $end] - [file mtime $start]}]
        }
    }
    return ""
}

# Sum each bench's runs
set total 0
foreach bench [lsort [glob -nocomplain -type d -directory [file join $folder spec] *]] {
    set seconds 0
    set runs 0
    set untimed 0
    foreach run [glob -nocomplain -type d -directory $bench *] {
        set time [run_seconds $run]
        if {$time eq ""} {
            incr untimed
        } else {
            incr seconds $time
            incr runs
        }
    }
    set line [format "%-14s %3d runs %6d s" [file tail $bench] $runs $seconds]
    if {$untimed} {
        append line "  ($untimed not timed: no log or no start)"
    }
    puts $line
    incr total $seconds
}
puts [format "%-14s %17d s" total $total]
