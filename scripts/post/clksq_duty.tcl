# Clock squarer duty on the block alone
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] clksq_duty.txt]]
    set time [measure::column $waves time]
    set clk [measure::column $waves clk]

    # Measure whole periods after the first microsecond, once the bias has settled
    set from 1e-6
    set to [lindex $time end]
    puts [format "clksq_duty: duty at %.3f V from %.1f to %.1f us" [expr {$vdd / 2}] [expr {$from * 1e6}] [expr {$to * 1e6}]]
    measure::report duty_pct [measure::duty $time $clk [expr {$vdd / 2}] $from $to]
}
