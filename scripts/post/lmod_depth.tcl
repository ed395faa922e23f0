# Load modulation depth and clock duty
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] lmod_depth.txt]]
    set time [measure::column $waves time]
    set stop [lindex $time end]

    # Find tx's rise and the carrier period from the waveforms
    set turn_on [measure::first_crossing $time [measure::column $waves tx_logic] [expr {$vdd / 2}] rise 0]
    set period [measure::carrier_period $time [measure::column $waves ac1] 0.0 [expr {$turn_on / 2}] $turn_on]

    # Compare 20 periods before tx rises with the last 20 of the run
    set span [expr {20 * $period}]
    set depths {}
    foreach pad {ac1 ac2} {
        set wave [measure::column $waves $pad]
        set low [measure::amplitude $time $wave [expr {$turn_on - $span}] $turn_on]
        set high [measure::amplitude $time $wave [expr {$stop - $span}] $stop]
        set depth [measure::change_pct $low $high]
        puts [format "lmod_depth: %s %.4f V with tx low, %.4f V with tx high, %.2f%%" $pad $low $high $depth]
        lappend depths $depth
    }
    measure::report depth_pct [tcl::mathfunc::min {*}$depths]

    # Take the clock's duty from 1 us after tx rises
    set clk [measure::column $waves clk_logic]
    measure::report duty_pct [measure::duty $time $clk [expr {$vdd / 2}] [expr {$turn_on + 1e-6}] $stop]
}
