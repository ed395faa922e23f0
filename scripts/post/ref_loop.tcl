# Reference buffer phase margin
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set waves [measure::load [file join [measure::run_folder] ref_loop.txt]]
    set frequency [measure::column $waves frequency]
    set gain [measure::column $waves loop_db]
    set phase [measure::column $waves loop_deg]
    puts "loop gain at [lindex $frequency 0] Hz: [format %.1f [lindex $gain 0]] dB, [format %.1f [lindex $phase 0]] deg"

    # Find the unity-gain frequency and the phase there
    set loop [measure::phase_margin $frequency $gain $phase]
    puts "unity gain at [format %.3g [dict get $loop unity]] Hz"
    measure::report phase_margin_deg [dict get $loop margin]
    measure::report unity_gain_mhz [expr {[dict get $loop unity] / 1e6}]
    measure::report loop_gain_db [lindex $gain 0]
}
