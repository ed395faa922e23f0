# Bench run times
package require json

set folders_ok [expr {$argc > 0}]
foreach folder $argv {
    set folders_ok [expr {$folders_ok && [file isdirectory [file join $folder spec]]}]
}
if {!$folders_ok} {
    puts stderr "bench_times: usage: tclsh scripts/bench_times.tcl build/signoff/NAME ... (folders holding spec/)"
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

# Sum each bench's runs in one folder
proc folder_seconds {folder} {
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
    return $total
}

# Read the faults' wall time from a folder's report
proc fault_seconds {folder} {
    set path [file join $folder report.json]
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set report [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report checks faults seconds]} {
        return ""
    }
    return [dict get $report checks faults seconds]
}

# Time every folder, then the sum over them and the faults
set sum 0
set faults 0
set untimed_faults {}
foreach folder $argv {
    if {$argc > 1} {
        puts "bench_times: $folder"
    }
    incr sum [folder_seconds $folder]
    set seconds [fault_seconds $folder]
    if {$seconds eq ""} {
        lappend untimed_faults [file tail $folder]
    } else {
        set faults [expr {$faults + $seconds}]
    }
}
if {$argc > 1} {
    puts [format "%-24s %7d s" "benches, all folders" $sum]
    set line [format "%-24s %7.0f s" "faults, wall time" $faults]
    if {[llength $untimed_faults]} {
        append line "  (no faults time in the report of [join $untimed_faults {, }])"
    }
    puts $line
}
