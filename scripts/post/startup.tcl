# Clock start-up time
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set fc [expr {[info exists env(SIGNOFF_FC)] ? $env(SIGNOFF_FC) : 2.0e7}]
    set waves [measure::load [file join [measure::run_folder] startup.txt]]
    set time [measure::column $waves time]
    set clk [measure::column $waves clk]
    set supply [measure::column $waves vdd]

    # Time from the supply at 90% to sixteen good periods in a row
    set ready [measure::first_crossing $time $supply [expr {0.9 * $vdd}] rise 0]
    puts [format "startup: supply at 90%% at %.3f us" [expr {$ready * 1e6}]]
    set done [measure::good_run_end $time $clk [expr {$vdd / 2}] $ready 16 45 55 [expr {1.0 / $fc}]]
    if {$done eq ""} {
        error [format "no run of sixteen good periods within %.2f us of the supply at 90%%" [expr {([lindex $time end] - $ready) * 1e6}]]
    }
    measure::report clock_us [expr {($done - $ready) * 1e6}]
}
