# Bench time tests
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests]
file mkdir [file join $root build tests]
set script [file join $root scripts bench_times.tcl]

# Make a run folder with its files written at the given times
proc make_run {folder files} {
    file mkdir $folder
    foreach {name time} $files {
        close [open [file join $folder $name] w]
        file mtime [file join $folder $name] $time
    }
}

set base 1800000000
file delete -force [file join [temporaryDirectory] bench_times_signoff]
set signoff [makeDirectory bench_times_signoff]
puts "bench_times.test: run folders in $signoff"
make_run [file join $signoff spec edge tt] [list run.sp $base run.log.cmd $base run.log [expr {$base + 40}]]
make_run [file join $signoff spec edge ss_hot] [list run.sp $base run.log.cmd $base run.log [expr {$base + 60}]]
make_run [file join $signoff spec model tt] [list command.log.cmd $base command.log [expr {$base + 300}] envelope.sp [expr {$base + 10}]]
make_run [file join $signoff spec logic_flow tt] [list command.log.cmd $base command.log [expr {$base + 900}]]
make_run [file join $signoff spec old tt] [list run.sp $base run.log [expr {$base + 20}]]
make_run [file join $signoff spec broken tt] [list run.log.cmd $base]
make_run [file join $signoff spec broken ss_hot] [list command.log.cmd $base]

proc times {} {
    exec tclsh $::script $::signoff
}

test deck-runs {two deck runs add up} -body {
    regexp -inline -line {^edge .*$} [times]
} -match regexp -result {edge\s+2 runs\s+100 s}

test command-run {a command bench is timed from its command line} -body {
    list [regexp -inline -line {^model .*$} [times]] [regexp -inline -line {^logic_flow .*$} [times]]
} -match regexp -result {model\s+1 runs\s+300 s.*logic_flow\s+1 runs\s+900 s}

test deck-only {a folder with only the deck and the log is timed from the deck} -body {
    regexp -inline -line {^old .*$} [times]
} -match regexp -result {old\s+1 runs\s+20 s}

test unfinished {a run with no log is said to be untimed} -body {
    regexp -inline -line {^broken .*$} [times]
} -match regexp -result {broken\s+0 runs\s+0 s\s+\(2 not timed}

test total {the total is the sum of the runs} -body {
    regexp -inline -line {^total .*$} [times]
} -match regexp -result {total\s+1320 s}

# Give the folder a report with the faults' time, and a second folder without one
set channel [open [file join $signoff report.json] w]
puts $channel {{"verdict": "pass", "checks": {"spec": {"status": "pass", "seconds": 900.0}, "faults": {"status": "pass", "seconds": 123.4}}}}
close $channel
set second [makeDirectory bench_times_second]
make_run [file join $second spec core_edge tt] [list run.log.cmd $base run.log [expr {$base + 80}]]

test two-folders {the sum covers every folder and the faults come from the reports} -body {
    set output [exec tclsh $script $signoff $second]
    list [regexp -inline -line {^benches, all folders.*$} $output] [regexp -inline -line {^faults, wall time.*$} $output]
} -match regexp -result {benches, all folders\s+1400 s.*faults, wall time\s+123 s\s+\(no faults time in the report of bench_times_second\)}

test no-folder {a folder with no spec folder fails} -body {
    exec tclsh $script [file join $signoff nothing]
} -returnCodes error -match glob -result {*usage*}

cleanupTests
