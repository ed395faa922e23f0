# Test runner
#
# Runs every tests/*.test file in its own tclsh. A failing test named in
# tests/misses is printed as a listed miss and does not fail the run.

set here [file dirname [file normalize [info script]]]

# Read the listed misses
set misses {}
set channel [open [file join $here misses] r]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^\s*([\w.:-]+)\s+(.*)$} $line -> name reason] && ![string match #* $name]} {
        dict set misses $name $reason
    }
}
close $channel

set passed 0
set failed 0
set unlisted {}
foreach file [lsort [glob -directory $here *.test]] {
    puts "tests: [file tail $file]"
    if {[catch {exec tclsh $file 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            puts $output
            puts "tests: [file tail $file] did not run: $code"
            lappend unlisted [file tail $file]
            continue
        }
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        puts "tests: [file tail $file] printed no totals"
        lappend unlisted [file tail $file]
        continue
    }
    if {$skipped > 0} {
        puts "tests: [file tail $file] skipped $skipped tests"
        lappend unlisted [file tail $file]
    }
    incr passed $good
    incr failed $bad
    foreach name [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[string match "==== *" $name]} {
            continue
        }
        if {[dict exists $misses $name]} {
            puts "tests: listed miss $name: [dict get $misses $name]"
        } else {
            lappend unlisted $name
        }
    }
}

puts "$passed passed, $failed failed"
if {[llength $unlisted]} {
    puts "tests: unlisted failures: [join $unlisted {, }]"
    exit 1
}
