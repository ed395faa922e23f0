# Offset before and after trim
source [file join [file dirname [info script]] .. measure.tcl]

# Ramp windows of the offset deck, in seconds
set before {2e-6 12e-6}
set after {23.5e-6 33.5e-6}
set nohyst {33.5e-6 43.5e-6}

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] offset.txt]]
    set time [measure::column $waves time]
    set data [measure::column $waves data]
    set input [measure::difference $waves hp vref]
    set half [expr {$vdd / 2}]

    # Check that the search ended before the second ramps
    set release [measure::first_crossing $time [measure::column $waves rst_n] $half rise 0]
    set done [measure::first_crossing $time [measure::column $waves cal_done] $half rise $release]
    if {$done > [lindex $after 0]} {
        error "the search ended at [expr {$done * 1e6}] us, after the ramps began"
    }

    # Take the threshold midpoints
    foreach {name window} [list before_mv $before after_mv $after nohyst_mv $nohyst] {
        set thresholds [measure::thresholds $time $input $data $half {*}$window]
        set midpoint($name) [expr {[measure::midpoint $thresholds] * 1e3}]
    }
    measure::report before_mv $midpoint(before_mv)
    measure::report after_mv $midpoint(after_mv)
    measure::report after_abs_mv [expr {abs($midpoint(after_mv))}]
    measure::report nohyst_mv $midpoint(nohyst_mv)
}
