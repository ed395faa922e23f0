# Clock squarer duty cycle
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] clock.txt]]
    set time [measure::column $waves time]
    set clk [measure::column $waves clk]
    set current [measure::column $waves i(vsense_clock)]

    # Measure whole periods after the first microsecond
    set from 1e-6
    set to [lindex $time end]
    puts [format "clock: duty at %.3f V from %.1f to %.1f us" [expr {$vdd / 2}] [expr {$from * 1e6}] [expr {$to * 1e6}]]
    measure::report duty_pct [measure::duty $time $clk [expr {$vdd / 2}] $from $to]

    # Take the mean squarer current over the same window
    measure::report supply_ua [expr {[measure::mean $time $current $from $to] * 1e6}]
}
