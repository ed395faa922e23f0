# Whole-circuit figures
source [file join [file dirname [info script]] .. measure.tcl]

set chips {1 0 0 1 0 1 1 0}
set chip_time 2e-6
set sample_delay 0.5e-6

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] system.txt]]
    set time [measure::column $waves time]
    set data [measure::column $waves data]
    set half [expr {$vdd / 2}]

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

    # Compare each edge at hp with the thresholds seen at data
    set offset [measure::difference $waves xdut.hp xdut.vref]
    set margin [measure::hp_margin $time $offset $data $chips $start $chip_time $half]
    if {$margin eq ""} {
        puts "note: data never switched both ways, so hp_margin_mv is not printed"
    } else {
        measure::report hp_margin_mv [expr {$margin * 1e3}]
    }
}
