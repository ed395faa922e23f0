# Whole-circuit figures
source [file join [file dirname [info script]] .. measure.tcl]

set chip_time 2e-6
set sample_delay 0.5e-6
set rest_time 0.5e-6
set idle_time 10e-6
set bench [expr {$argc ? [lindex $argv 0] : "system"}]
set wave_file [expr {$bench eq "system_forced" ? "system_forced.txt" : "system.txt"}]

# Read the codes that a forced-trim deck searched and applied
proc forced_codes {path} {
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
}

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set folder [measure::run_folder]
    set chips [measure::load_chips [file join $folder chips.txt]]
    set waves [measure::load [file join $folder $wave_file]]
    set time [measure::column $waves time]
    set data [measure::column $waves data]
    set half [expr {$vdd / 2}]
    puts "$bench: [llength $chips] chips: $chips"

    # Time the calibration from reset release, or report the forced codes
    if {$bench eq "system_forced"} {
        forced_codes [file join $folder trim.txt]
    } else {
        set release [measure::first_crossing $time [measure::column $waves rst_n] $half rise 0]
        set done [measure::first_crossing $time [measure::column $waves cal_done] $half rise $release]
        measure::report cal_time_us [expr {($done - $release) * 1e6}]
    }

    # Sample the chips
    set start [measure::first_crossing $time [measure::column $waves mark] 0.5 rise 0]
    set errors [measure::chip_errors $time $data $chips $start $chip_time $sample_delay $vdd]
    measure::report chip_errors $errors

    # Average the supply over the chips
    if {$bench ne "system_forced"} {
        set stop [expr {$start + [llength $chips] * $chip_time}]
        set supply [measure::mean $time [measure::column $waves i(vsupply)] $start $stop]
        set bias [measure::mean $time [measure::column $waves i(vbias_rail)] $start $stop]
        measure::report supply_ua [expr {-($supply + $bias) * 1e6}]
    }

    # Take the weakest excursion of hp past its resting level before the chips
    set rest_from [expr {$start - $rest_time}]
    if {$bench ne "system_forced" && $done > $rest_from} {
        error "the search ended at [expr {$done * 1e6}] us, after hp's resting level was to be read"
    }
    set input [measure::difference $waves xdut.vref xdut.hp]
    set offset [measure::less_rest $time $input $rest_from $start]
    set edge [measure::hp_edge $time $offset $chips $start $chip_time 1]
    measure::report hp_edge_mv [expr {$edge * 1e3}]

    # Count data edges in the idle after the chips, from half a chip on
    if {$bench eq "system_12"} {
        set stop [expr {$start + [llength $chips] * $chip_time}]
        if {[lindex $time end] < $stop + $idle_time} {
            error "the run ends [expr {([lindex $time end] - $stop) * 1e6}] us after the chips, short of the idle"
        }
        measure::report idle_edges [measure::edge_count $time $data $half [expr {$stop + $chip_time / 2}] [lindex $time end]]
    }
}
