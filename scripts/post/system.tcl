# Whole-circuit figures
source [file join [file dirname [info script]] .. measure.tcl]

set sample_delay 0.5e-6
set rest_time 0.5e-6
set idle_time 10e-6
set bench [expr {$argc ? [lindex $argv 0] : "system"}]
set wave_file [expr {$bench eq "system_forced" ? "system_forced.txt" : "system.txt"}]
set second [expr {$bench eq "system"}]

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
    set chip_time [measure::load_number [file join $folder chip.txt]]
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

    # Count data edges from a rate change on the idle carrier to the chips
    # Data low at the change counts as an edge.
    if {$bench eq "rate_change"} {
        set switch [measure::first_crossing $time [measure::column $waves v(rate_logic)] $half either 2e-6]
        set edges [expr {[measure::value_at $time $data $switch] < $half}]
        incr edges [measure::edge_count $time $data $half $switch $start]
        measure::report switch_edges $edges
    }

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

    # Sample the second chips, sent after an idle
    if {$second} {
        set second_chips [measure::load_chips [file join $folder second_chips.txt]]
        puts "$bench: then [llength $second_chips] chips: $second_chips"
        set stop [expr {$start + [llength $chips] * $chip_time}]
        set second_start [measure::first_crossing $time [measure::column $waves mark] 1.5 rise $start]
        set second_stop [expr {$second_start + [llength $second_chips] * $chip_time}]
        measure::report chip_errors_12 [measure::chip_errors $time $data $second_chips $second_start $chip_time $sample_delay $vdd]
        set offset [measure::less_rest $time $input [expr {$second_start - $rest_time}] $second_start]
        set edge [measure::hp_edge $time $offset $second_chips $second_start $chip_time 1]
        measure::report hp_edge_12_mv [expr {$edge * 1e3}]

        # Count data edges in both idles, read as chips from the first sampling point on
        # A message that ends with a low chip returns to the idle level up
        # to a chip later, as any chip edge may, so the idle is judged from
        # where its first chip would be sampled. Data low there counts as
        # an edge.
        set edges 0
        foreach {from to} [list $stop $second_start $second_stop [lindex $time end]] {
            if {$to < $from + $idle_time - 1e-9} {
                error "an idle from [expr {$from * 1e6}] us lasts [expr {($to - $from) * 1e6}] us, short of [expr {$idle_time * 1e6}] us"
            }
            set sample [expr {$from + $chip_time / 2 + $sample_delay}]
            if {[measure::value_at $time $data $sample] < $half} {
                incr edges
            }
            incr edges [measure::edge_count $time $data $half $sample $to]
        }
        measure::report idle_edges $edges
    }
}
