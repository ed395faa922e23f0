# Trim DAC range and step
source [file join [file dirname [info script]] .. measure.tcl]

# Triangle of each code in the trim deck, in seconds
set segment 23e-6
set codes {0 16 31}

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] trim.txt]]
    set time [measure::column $waves time]
    set out [measure::column $waves out]
    set input [measure::difference $waves vref hp]

    # Take each trip point as the midpoint of the rising and falling thresholds
    foreach code $codes index {0 1 2} {
        set from [expr {$index * $segment + 0.5e-6}]
        set to [expr {($index + 1) * $segment}]
        set thresholds [measure::thresholds $time $input $out [expr {$vdd / 2}] $from $to]
        set trip($code) [expr {[measure::midpoint $thresholds] * 1e3}]
        puts [format "trim: code %2d trips at %.3f mV" $code $trip($code)]
    }

    # Code 31 must lower the trip point and code 0 raise it
    set figures [measure::trim_figures $trip(0) $trip(16) $trip(31)]
    measure::report halfrange_mv [dict get $figures halfrange]
    measure::report lsb_mv [dict get $figures lsb]
}
