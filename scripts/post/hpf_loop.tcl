# High-pass OTA phase margin
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    foreach {name file} {decode hpf_loop.txt hold hpf_loop_hold.txt} {
        set waves [measure::load [file join [measure::run_folder] $file]]
        set frequency [measure::column $waves frequency]
        set gain [measure::column $waves loop_db]
        set phase [measure::column $waves loop_deg]
        set loop($name) [measure::phase_margin $frequency $gain $phase]
        puts [format "hpf_loop: %s, loop gain %.1f dB at %.3g Hz, unity gain at %.3g Hz" \
            $name [lindex $gain 0] [lindex $frequency 0] [dict get $loop($name) unity]]

        # Read 1/beta between the Rf Cf corner and the crossover
        if {$name eq "decode"} {
            set inverse_beta [measure::value_at $frequency [measure::column $waves inverse_beta_db] 500e3]
        }
    }
    measure::report phase_margin_deg [dict get $loop(decode) margin]
    measure::report unity_gain_mhz [expr {[dict get $loop(decode) unity] / 1e6}]
    measure::report hold_phase_margin_deg [dict get $loop(hold) margin]
    measure::report hold_unity_gain_mhz [expr {[dict get $loop(hold) unity] / 1e6}]
    measure::report inverse_beta [expr {10 ** ($inverse_beta / 20.0)}]
}
