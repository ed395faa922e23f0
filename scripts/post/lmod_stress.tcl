# Transmitter device and MIM voltages, and the pad's junction current
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set waves [measure::load [file join [measure::run_folder] lmod_stress.txt]]
    set time [measure::column $waves time]
    set from [lindex $time 0]
    set to [lindex $time end]
    set vdd [measure::column $waves vdd]
    set tx [measure::column $waves xdut.tx]
    set ground [lmap value $time {expr {0.0}}]

    # Gather each side's terminals: MU on sw and lo with its gate on vdd, ML on lo with its gate on tx
    set pairs {}
    foreach side {1 2} {
        set pad [measure::column $waves ac$side]
        set mid [measure::column $waves xdut.xlmod$side.mid]
        set sw [measure::column $waves xdut.xlmod$side.sw]
        set lo [measure::column $waves xdut.xlmod$side.lo]
        dict lappend pairs mim [list $pad $mid] [list $mid $sw]
        dict lappend pairs upper_ds [list $sw $lo]
        dict lappend pairs upper_db [list $sw $lo]
        dict lappend pairs upper_gd [list $vdd $sw]
        dict lappend pairs upper_gs [list $vdd $lo]
        dict lappend pairs lower_ds [list $lo $ground]
        dict lappend pairs lower_db [list $lo $ground]
        dict lappend pairs lower_gd [list $tx $lo]
        dict lappend pairs lower_gs [list $tx $ground]
    }

    # Show the pads' own peak, which sets the stress
    set pad_peak 0.0
    foreach side {1 2} {
        set pad_peak [expr {max($pad_peak, [measure::peak_magnitude $time [measure::column $waves ac$side] $from $to])}]
    }
    measure::report pad_peak_v $pad_peak

    # Take the largest over the whole run, every turn-off phase included
    puts "lmod_stress: largest voltages from [format %.1f [expr {$from * 1e6}]] to [format %.1f [expr {$to * 1e6}]] us"
    measure::report mim_max_v [measure::largest_across $time [dict get $pairs mim] $from $to]
    foreach name {upper_ds upper_db upper_gd upper_gs lower_ds lower_db lower_gd lower_gs} {
        measure::report ${name}_v [measure::largest_across $time [dict get $pairs $name] $from $to]
    }

    # Mean current into each pad over the last 20 carrier periods, tx low
    set period [measure::carrier_period $time [measure::column $waves ac1] 0.0 [expr {$to - 1e-6}] $to]
    set start [expr {$to - 20 * $period}]
    set largest 0.0
    foreach side {1 2} {
        set current [measure::column $waves i(vprobe$side)]
        set mean [measure::mean $time $current $start $to]
        puts [format "lmod_stress: mean current into ac%d %.4g uA" $side [expr {$mean * 1e6}]]
        set largest [expr {max($largest, abs($mean))}]
    }
    measure::report junction_ua [expr {$largest * 1e6}]
}
