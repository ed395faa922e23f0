# Whole-circuit figures
source [file join [file dirname [info script]] .. measure.tcl]

set chip_time 2e-6
set sample_delay 0.5e-6

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set folder [measure::run_folder]
    set chips [measure::load_chips [file join $folder chips.txt]]
    set waves [measure::load [file join $folder system.txt]]
    set time [measure::column $waves time]
    set data [measure::column $waves data]
    set half [expr {$vdd / 2}]
    puts "system: [llength $chips] chips: $chips"

    # Time the calibration from reset release
    set release [measure::first_crossing $time [measure::column $waves rst_n] $half rise 0]
    set done [measure::first_crossing $time [measure::column $waves cal_done] $half rise $release]
    measure::report cal_time_us [expr {($done - $release) * 1e6}]

    # Sample the chips
    set start [measure::first_crossing $time [measure::column $waves mark] 0.5 rise 0]
    set errors [measure::chip_errors $time $data $chips $start $chip_time $sample_delay $vdd]
    measure::report chip_errors $errors

    # Average the supply over the chips
    set stop [expr {$start + [llength $chips] * $chip_time}]
    set supply [measure::mean $time [measure::column $waves i(vsupply)] $start $stop]
    set bias [measure::mean $time [measure::column $waves i(vbias_rail)] $start $stop]
    measure::report supply_ua [expr {-($supply + $bias) * 1e6}]

    # Take the weakest excursion of hp past vref after a change of chip
    set offset [measure::difference $waves xdut.hp xdut.vref]
    set edge [measure::hp_edge $time $offset $chips $start $chip_time 1]
    measure::report hp_edge_mv [expr {$edge * 1e3}]
}
