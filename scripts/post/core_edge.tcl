# Core edge delay figures
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] core_edge.txt]]
    set time [measure::column $waves time]
    set data [measure::column $waves data]
    set amp [measure::column $waves amp]

    # Find the two carrier steps
    set middle [expr {(1.0 + [tcl::mathfunc::min {*}$amp]) / 2}]
    set fall_step [measure::first_crossing $time $amp $middle fall 0]
    set rise_step [measure::first_crossing $time $amp $middle rise $fall_step]

    # Time data from each step
    set fall [expr {[measure::first_crossing $time $data [expr {$vdd / 2}] fall $fall_step] - $fall_step}]
    set rise [expr {[measure::first_crossing $time $data [expr {$vdd / 2}] rise $rise_step] - $rise_step}]
    if {$fall > $rise_step - $fall_step} {
        error "data fell only after the carrier rose again"
    }
    set figures [measure::edge_figures $rise $fall]
    measure::report rise_ns [expr {$rise * 1e9}]
    measure::report fall_ns [expr {$fall * 1e9}]
    measure::report delay_ns [expr {[dict get $figures delay] * 1e9}]

}
