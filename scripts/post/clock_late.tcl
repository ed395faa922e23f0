# Clock squarer idle edges and duty after a late carrier
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set folder [measure::run_folder]
    set waves [measure::load [file join $folder clock_late.txt]]
    set time [measure::column $waves time]
    set clk [measure::column $waves clk]
    set n1 [measure::column $waves xclock.n1]

    # Read the noise estimate that the deck wrote before the transient
    set channel [open [file join $folder clock_late_noise.txt]]
    set line [string trim [read $channel]]
    close $channel
    if {![regexp {^n1_noise_v\s+(\S+)$} $line -> estimate] || ![string is double -strict $estimate]} {
        error "clock_late_noise.txt holds no noise estimate: $line"
    }

    # Count clock edges from 1 us after the supply is up until the carrier starts
    set quiet 2e-6
    set carrier 8e-6
    set edges [lmap x [measure::crossings $time $clk [expr {$vdd / 2}] either] {
        expr {$x > $quiet && $x < $carrier ? $x : [continue]}
    }]
    puts [format "clock_late: %d edges from %.1f to %.1f us" [llength $edges] [expr {$quiet * 1e6}] [expr {$carrier * 1e6}]]
    measure::report idle_edges [llength $edges]

    # Compare the noise at n1 with the estimate, over the last 3 us of the
    # idle time, because n1 still follows the settling of vbias before that
    set settled [expr {$carrier - 3e-6}]
    set rms [measure::rms $time $n1 $settled $carrier]
    measure::report noise_mv [expr {$estimate * 1e3}]
    measure::report idle_noise_mv [expr {$rms * 1e3}]

    # Measure the duty once the carrier has run for a microsecond
    measure::report duty_pct [measure::duty $time $clk [expr {$vdd / 2}] [expr {$carrier + 1e-6}] [lindex $time end]]
}
