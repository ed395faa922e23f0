# Comparator hysteresis
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] hyst.txt]]
    set time [measure::column $waves time]
    set out [measure::column $waves out]
    set input [measure::difference $waves hp vref]

    # Find both thresholds on the triangle, after the start has settled
    puts "hyst: thresholds of hp less vref against out at [expr {$vdd / 2}] V"
    set thresholds [measure::thresholds $time $input $out [expr {$vdd / 2}] 1e-6 [lindex $time end]]
    set upper [expr {[dict get $thresholds rise] * 1e3}]
    set lower [expr {[dict get $thresholds fall] * 1e3}]
    puts [format "hyst: upper %.3f mV, lower %.3f mV" $upper $lower]
    measure::report hysteresis_mv [expr {$upper - $lower}]
}
