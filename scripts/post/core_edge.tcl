# Core edge delay figures
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] core_edge.txt]]
    set time [measure::column $waves time]
    set data [measure::column $waves data]
    set amp [measure::column $waves amp]

    # Time data from each carrier step
    set steps [measure::step_delays $time $amp $data $vdd]
    set fall [dict get $steps fall]
    set rise [dict get $steps rise]
    set figures [measure::edge_figures $rise $fall]
    measure::report rise_ns [expr {$rise * 1e9}]
    measure::report fall_ns [expr {$fall * 1e9}]
    measure::report delay_ns [expr {[dict get $figures delay] * 1e9}]
}
