# Bench run times
set folder [lindex $argv 0]
if {$argc != 1 || ![file isdirectory [file join $folder spec]]} {
    puts stderr "bench_times: usage: tclsh scripts/bench_times.tcl build/signoff/NAME (a folder holding spec/)"
    exit 1
}

# Time one run from its command line or deck to its log
# signoff writes run.log.cmd as a run starts, for decks and commands alike,
# and older folders have only the deck, run.sp.
proc run_seconds {run} {
    set log [file join $run run.log]
    foreach start {run.log.cmd run.sp} {
        set path [file join $run $start]
        if {[file exists $path] && [file exists $log]} {
            return [expr {[file mtime $log] - [file mtime $path]}]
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
