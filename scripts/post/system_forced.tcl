# Whole-circuit figures with the trim forced
source [file join [file dirname [info script]] .. measure.tcl]

set chip_time 2e-6
set sample_delay 0.5e-6

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set folder [measure::run_folder]

    # Read the codes the deck searched and applied
    set path [file join $folder trim.txt]
    if {![file exists $path]} {
        error "no trim file $path, so the search did not finish"
    }
    set channel [open $path r]
    set codes [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $codes] % 2} {
        error "$path is not a list of names and codes: $codes"
    }
    foreach name {null_code forced_code} {
        if {![dict exists $codes $name] || ![string is integer -strict [dict get $codes $name]]} {
            error "$path holds no integer $name"
        }
        measure::report $name [dict get $codes $name]
    }

    set chips [measure::load_chips [file join $folder chips.txt]]
    set waves [measure::load [file join $folder system_forced.txt]]
    set time [measure::column $waves time]
    puts "system_forced: [llength $chips] chips: $chips"

    # Sample the chips
    set start [measure::first_crossing $time [measure::column $waves mark] 0.5 rise 0]
    set errors [measure::chip_errors $time [measure::column $waves data] $chips $start $chip_time $sample_delay $vdd]
    measure::report chip_errors $errors

    # Take the weakest excursion of hp past vref after a change of chip
    set offset [measure::difference $waves xdut.hp xdut.vref]
    set edge [measure::hp_edge $time $offset $chips $start $chip_time 1]
    measure::report hp_edge_mv [expr {$edge * 1e3}]
}
