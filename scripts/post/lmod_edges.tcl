# Pad amplitude settling and clock continuity at tx edges
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] lmod_edges.txt]]
    set time [measure::column $waves time]
    set stop [lindex $time end]
    set pad [measure::column $waves ac1]

    # Find tx's edges and the carrier period
    set edges [measure::crossings $time [measure::column $waves tx_logic] [expr {$vdd / 2}] either]
    if {[llength $edges] < 2} {
        error "tx has [llength $edges] edges, not a chip pattern"
    }
    set first [lindex $edges 0]
    set period [measure::carrier_period $time $pad 0.0 [expr {$first / 2}] $first]

    # Settle each edge within 10% of its step, judged before the next edge
    set amplitudes [measure::period_amplitudes $time $pad [expr {$first - 10 * $period}] $stop $period]
    set settle {}
    foreach edge $edges next [concat [lrange $edges 1 end] $stop] {
        set seconds [measure::settle_time $amplitudes $edge $next 0.1]
        puts [format "lmod_edges: edge at %.3f us settles in %.3f us" [expr {$edge * 1e6}] [expr {$seconds * 1e6}]]
        lappend settle $seconds
    }
    measure::report settle_us [expr {[tcl::mathfunc::max {*}$settle] * 1e6}]

    # Count missing or split clock periods from a microsecond before the first edge
    set clk [measure::column $waves clk_logic]
    measure::report clock_gaps [measure::clock_gaps $time $clk [expr {$vdd / 2}] [expr {$first - 1e-6}] $stop $period]
}
