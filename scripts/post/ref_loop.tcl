# Reference buffer phase margin
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set waves [measure::load [file join [measure::run_folder] ref_loop.txt]]
    set frequency [measure::column $waves frequency]
    set gain [measure::column $waves loop_db]
    set phase [measure::column $waves loop_deg]

    # Check the loop has gain and starts near zero phase
    set gain_dc [lindex $gain 0]
    set phase_dc [lindex $phase 0]
    puts "loop gain at [lindex $frequency 0] Hz: [format %.1f $gain_dc] dB, [format %.1f $phase_dc] deg"
    if {$gain_dc <= 0} {
        error "loop gain is below 0 dB at the lowest frequency"
    }
    if {abs($phase_dc) > 30} {
        error "loop phase starts at $phase_dc deg, not near 0: the feedback sign is wrong"
    }

    # Find the unity-gain frequency and the phase there
    set unity [measure::first_crossing $frequency $gain 0 fall [lindex $frequency 0]]
    set margin [expr {180.0 + [measure::value_at $frequency $phase $unity]}]
    puts "unity gain at [format %.3g $unity] Hz"
    measure::report phase_margin_deg $margin
    measure::report unity_gain_mhz [expr {$unity / 1e6}]
    measure::report loop_gain_db $gain_dc
}
