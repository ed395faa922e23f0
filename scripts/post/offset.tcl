# Offset before and after trim
source [file join [file dirname [info script]] .. measure.tcl]

# Windows of the offset deck, in seconds
set rest_before {0.5e-6 1.5e-6}
set before {4e-6 14e-6}
set rest_after {24.5e-6 25.9e-6}
set after {27.5e-6 37.5e-6}
set nohyst {37.5e-6 47.5e-6}

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] offset.txt]]
    set time [measure::column $waves time]
    set data [measure::column $waves data]
    set hold [measure::column $waves hold]
    set input [measure::difference $waves vref hp]
    set half [expr {$vdd / 2}]

    # Check that the search ended before hp's resting level is read again
    set release [measure::first_crossing $time [measure::column $waves rst_n] $half rise 0]
    set done [measure::first_crossing $time [measure::column $waves cal_done] $half rise $release]
    if {$done > [lindex $rest_after 0]} {
        error "the search ended at [expr {$done * 1e6}] us, after the resting level was to be read"
    }
    foreach window [list $rest_before $rest_after] {
        if {[measure::extreme $time $hold {*}$window max] > $half} {
            error "hold is high while hp's resting level is read ([join $window { to }] s)"
        }
    }

    # Refer each threshold midpoint to hp's resting level in its own phase
    foreach {name window rest} [list before_mv $before $rest_before after_mv $after $rest_after \
                                    nohyst_mv $nohyst $rest_after] {
        set offset($name) [expr {[measure::offset_from_rest $time $input $data $half {*}$window {*}$rest] * 1e3}]
    }
    set resting [expr {-[measure::mean $time $input {*}$rest_after] * 1e3}]
    puts [format "offset: hp rests %.3f mV from vref after the search" $resting]

    measure::report before_mv $offset(before_mv)
    measure::report after_mv $offset(after_mv)
    measure::report after_abs_mv [expr {abs($offset(after_mv))}]
    measure::report nohyst_mv $offset(nohyst_mv)
    measure::report hp_rest_mv $resting
}
