# Attenuator gain at 20 MHz
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set waves [measure::load [file join [measure::run_folder] atten_ratio.txt]]
    set frequency [measure::column $waves frequency]
    set gain [measure::column $waves gain]

    # Read the gain at 20 MHz and its inverse
    set at_carrier [measure::value_at $frequency $gain 20e6]
    measure::report gain $at_carrier
    measure::report ratio [expr {1.0 / $at_carrier}]
}
