# Edge delay figures
source [file join [file dirname [info script]] .. measure.tcl]

# Take each bench's waveform file, hp probe and pair gap
set bench [expr {$argc ? [lindex $argv 0] : "edge"}]
set benches {
    edge {edge.txt xdut.hp 2us}
    edge_500k {edge.txt xdut.hp 1us}
    core_edge {core_edge.txt hp {}}
}
if {![dict exists $benches $bench]} {
    puts stderr "edge: no bench $bench"
    exit 1
}
lassign [dict get $benches $bench] wave_file hp_vector gap

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] $wave_file]]
    set time [measure::column $waves time]
    set data [measure::column $waves data]
    set amp [measure::column $waves amp]
    set hp [measure::column $waves $hp_vector]

    # Time data from each carrier step
    set steps [measure::step_delays $time $amp $data $vdd]
    set fall [dict get $steps fall]
    set rise [dict get $steps rise]
    set figures [measure::edge_figures $rise $fall]
    measure::report rise_ns [expr {$rise * 1e9}]
    measure::report fall_ns [expr {$fall * 1e9}]
    measure::report delay_ns [expr {[dict get $figures delay] * 1e9}]
    measure::report asymmetry_ns [expr {[dict get $figures asymmetry] * 1e9}]

    # Time the last two steps, a gap apart
    if {$gap ne ""} {
        set middle [expr {(1.0 + [tcl::mathfunc::min {*}$amp]) / 2}]
        set carrier_steps [measure::crossings $time $amp $middle either]
        if {[llength $carrier_steps] < 4} {
            error "the carrier steps [llength $carrier_steps] times, not 4"
        }
        set pair [measure::pair_delays $time $amp $data $vdd [expr {[lindex $carrier_steps end-1] - 0.1e-6}]]
        measure::report pair_rise_ns [expr {[dict get $pair rise] * 1e9}]
        measure::report pair_fall_ns [expr {[dict get $pair fall] * 1e9}]
        measure::report delay_${gap}_ns [expr {max([dict get $pair rise], [dict get $pair fall]) * 1e9}]
    }

    # Take carrier ripple at hp over the last 400 ns of the full carrier
    measure::report ripple_mv [expr {[measure::ripple $time $hp [expr {[dict get $steps fall_step] - 400e-9}] [dict get $steps fall_step]] * 1e3}]
}
