# Measurement library tests
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
configure -tmpdir [file join $root build tests]
file mkdir [file join $root build tests]

# Generate the waveforms
set cases [makeDirectory measure_cases]
exec tclsh [file join $root tests cases generate.tcl] $cases >@ stdout

proc waves {name} {
    return [measure::load [file join $::cases $name]]
}

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# Reading
test load-columns {header names become columns} -body {
    dict keys [waves triangle.txt]
} -result {time v(hp) v(vref) v(out)}

test load-missing {a missing file fails} -body {
    measure::load [file join $cases nothing.txt]
} -returnCodes error -match glob -result {measure: no waveform file*}

test load-empty {an empty file fails} -body {
    waves empty.txt
} -returnCodes error -match glob -result {*holds no waveform*}

test load-header-only {a header with no rows fails} -body {
    waves header_only.txt
} -returnCodes error -match glob -result {*holds no waveform*}

test load-garbled {a value that is no number fails} -body {
    waves garbled.txt
} -returnCodes error -match glob -result {*line 3 has a value that is not a number: abc}

test load-short-row {a row with a missing value fails} -body {
    waves short_row.txt
} -returnCodes error -match glob -result {*line 3 has 2 values for 3 columns}

test load-no-header {numbers in place of names fail} -body {
    waves no_header.txt
} -returnCodes error -match glob -result {*no header line*}

test column-plain-name {a node is found with or without v()} -body {
    set w [waves triangle.txt]
    expr {[measure::column $w hp] eq [measure::column $w v(hp)]}
} -result 1

test column-current {a source current is found by i()} -body {
    measure::column {time {0 1} vsupply#branch {2 3}} i(vsupply)
} -result {2 3}

test column-absent {an absent vector fails} -body {
    measure::column [waves triangle.txt] data
} -returnCodes error -match glob -result {measure: no vector data*}

test chips-read {a chip list is read in order} -body {
    measure::load_chips [file join $cases chips_list.txt]
} -result {0 1 1 0 1 0 0 1 1 0}

test chips-missing {a missing chip list fails} -body {
    measure::load_chips [file join $cases nothing.txt]
} -returnCodes error -match glob -result {measure: no chip list*}

test chips-empty {an empty chip list fails} -body {
    measure::load_chips [file join $cases chips_empty.txt]
} -returnCodes error -match glob -result {*holds no chips}

test chips-garbled {a chip that is not 0 or 1 fails} -body {
    measure::load_chips [file join $cases chips_garbled.txt]
} -returnCodes error -match glob -result {*not 0 or 1: l}

test number-read {a chip time of 1 us is read as a number} -body {
    expr {[measure::load_number [file join $cases chip_time.txt]] * 1e6}
} -match near -result {1.0 1e-9}

test number-missing {a missing number file fails} -body {
    measure::load_number [file join $cases nothing.txt]
} -returnCodes error -match glob -result {measure: no number file*}

test number-two {a file with two numbers fails} -body {
    measure::load_number [file join $cases chip_time_two.txt]
} -returnCodes error -match glob -result {*does not hold one number: 1e-06 2e-06}

test number-garbled {a garbled number fails} -body {
    measure::load_number [file join $cases chip_time_garbled.txt]
} -returnCodes error -match glob -result {*does not hold one number: 1e-O6}

test number-empty {an empty file fails} -body {
    measure::load_number [file join $cases chips_empty.txt]
} -returnCodes error -match glob -result {*does not hold one number: }

# Crossings
test crossing-rise {a 1 MHz sine rises through zero at 1 us} -body {
    set w [waves sine.txt]
    measure::first_crossing [dict get $w time] [measure::column $w sig] 0.0 rise 0.1e-6
} -match near -result {1e-6 1e-12}

test crossing-fall {the same sine falls through zero at 0.5 us} -body {
    set w [waves sine.txt]
    measure::first_crossing [dict get $w time] [measure::column $w sig] 0.0 fall 0.0
} -match near -result {0.5e-6 1e-12}

test crossing-level {it crosses 0.5 on the rise at 1/12 us} -body {
    set w [waves sine.txt]
    measure::first_crossing [dict get $w time] [measure::column $w sig] 0.5 rise 0.0
} -match near -result {83.333e-9 0.5e-9}

test crossing-none {no crossing after the end fails} -body {
    set w [waves sine.txt]
    measure::first_crossing [dict get $w time] [measure::column $w sig] 0.0 rise 2.5e-6
} -returnCodes error -match glob -result {measure: no rise crossing*}

test crossing-bad-edge {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*edge must be*}

test crossing-either {either edge counts both} -body {
    set w [waves sine.txt]
    llength [measure::crossings [dict get $w time] [measure::column $w sig] 0.5 either]
} -result 6

# Values and windows
test value-interpolated {a ramp reads 0.25 at 0.25} -body {
    set w [waves ramp.txt]
    measure::value_at [dict get $w time] [measure::column $w ramp] 0.25
} -match near -result {0.25 1e-12}

test value-outside {a time past the end fails} -body {
    set w [waves ramp.txt]
    measure::value_at [dict get $w time] [measure::column $w ramp] 1.5
} -returnCodes error -match glob -result {*outside the waveform*}

test mean-whole {a ramp from 0 to 1 averages 0.5} -body {
    set w [waves ramp.txt]
    measure::mean [dict get $w time] [measure::column $w ramp] 0 1
} -match near -result {0.5 1e-12}

test mean-window {its second half averages 0.75} -body {
    set w [waves ramp.txt]
    measure::mean [dict get $w time] [measure::column $w ramp] 0.5 1
} -match near -result {0.75 1e-12}

test extreme-first {the larger peak is found when it comes first} -body {
    set w [waves peaks_first.txt]
    measure::extreme [dict get $w time] [measure::column $w sig] 0 4 max
} -result 3.0000000e+00

test extreme-second {the larger peak is found when it comes second} -body {
    set w [waves peaks_second.txt]
    measure::extreme [dict get $w time] [measure::column $w sig] 0 4 max
} -result 3.0000000e+00

test extreme-min {the smallest value of a window} -body {
    set w [waves peaks_second.txt]
    measure::extreme [dict get $w time] [measure::column $w sig] 0.5 3.5 min
} -result 0.0000000e+00

# Duty cycle
test duty-known {a 30% pulse train reads 30%} -body {
    set w [waves square.txt]
    measure::duty [dict get $w time] [measure::column $w clk] 0.9 0 500e-9
} -match near -result {30.0 0.01}

test duty-inverted {the complement reads 70%} -body {
    set w [waves square.txt]
    set inverted [lmap value [measure::column $w clk] {expr {1.8 - $value}}]
    measure::duty [dict get $w time] $inverted 0.9 0 500e-9
} -match near -result {70.0 0.01}

test duty-periods {each whole period is listed with its duty} -body {
    set w [waves square.txt]
    set periods [measure::periods [dict get $w time] [measure::column $w clk] 0.9 0 500e-9]
    list [llength $periods] [format %.3g [lindex $periods 0 1]] [format %.3g [lindex $periods 0 2]]
} -result {9 5e-08 30}

test duty-too-short {one period is not enough} -body {
    set w [waves square.txt]
    measure::duty [dict get $w time] [measure::column $w clk] 0.9 0 60e-9
} -returnCodes error -match glob -result {*fewer than two whole periods*}

# Start-up runs
# Edge delays from carrier steps
proc step_delays_of {name} {
    set w [waves $name]
    set delays [measure::step_delays [dict get $w time] [dict get $w v(amp)] [dict get $w v(data)] 1.8]
    return [list [dict get $delays fall] [dict get $delays rise]]
}

test step-delays {a 300 ns fall and a 200 ns rise are timed from their steps} -body {
    lassign [step_delays_of steps.txt] fall rise
    list [expr {abs($fall - 301e-9) < 2e-9}] [expr {abs($rise - 201e-9) < 2e-9}]
} -result {1 1}

test step-delays-order {the fall and rise delays are not swapped} -body {
    lassign [step_delays_of steps.txt] fall rise
    expr {$fall > $rise}
} -result 1

test step-delays-late {data that falls after the carrier rises again fails} -body {
    step_delays_of steps_late.txt
} -returnCodes error -match glob -result {*fell only after the carrier rose again*}

test step-delays-flat {data that never moves fails} -body {
    set w [waves steps.txt]
    set flat [lmap value [dict get $w v(data)] {expr {1.8}}]
    measure::step_delays [dict get $w time] [dict get $w v(amp)] $flat 1.8
} -returnCodes error -match glob -result {*no fall crossing*}

# Delays of a pair of steps 2 us apart
proc pair_of {name} {
    set w [waves $name]
    measure::pair_delays [dict get $w time] [dict get $w v(amp)] [dict get $w v(data)] 1.8 1e-6
}

test pair-rise-first {a rise timed at 200 ns, then a fall at 450 ns} -body {
    set pair [pair_of pair_rise_first.txt]
    list [dict get $pair first] [format %.1f [expr {[dict get $pair rise] * 1e9}]] [format %.1f [expr {[dict get $pair fall] * 1e9}]]
} -result {rise 200.5 450.5}

test pair-fall-first {a fall timed at 450 ns, then a rise at 200 ns} -body {
    set pair [pair_of pair_fall_first.txt]
    list [dict get $pair first] [format %.1f [expr {[dict get $pair fall] * 1e9}]] [format %.1f [expr {[dict get $pair rise] * 1e9}]]
} -result {fall 450.5 200.5}

test pair-late {data that follows the first step only after the second fails} -body {
    pair_of pair_late.txt
} -returnCodes error -match glob -result {*only after the second}

test pair-none {no steps after the window start fails} -body {
    set w [waves pair_rise_first.txt]
    measure::pair_delays [dict get $w time] [dict get $w v(amp)] [dict get $w v(data)] 1.8 5e-6
} -returnCodes error -match glob -result {*no pair of carrier steps*}

proc startup_end {args} {
    set w [waves startup.txt]
    measure::good_run_end [dict get $w time] [measure::column $w clk] 0.9 0 {*}$args
}

test startup-run {sixteen good periods after five bad ones end at 1.05 us} -body {
    startup_end 16 45 55 50e-9
} -match near -result {1.05025e-6 1e-12}

test startup-too-few {twenty good periods hold no run of twenty-one} -body {
    startup_end 21 45 55 50e-9
} -result {}

test startup-wrong-period {periods of the wrong length never count} -body {
    startup_end 16 45 55 25e-9
} -result {}

test startup-duty-limits {a 70% clock counts only when the limits allow it} -body {
    startup_end 4 65 75 50e-9
} -match near -result {0.20025e-6 1e-12}

# Noise and peaks
test rms-sine {a 1 MHz sine of amplitude 1 has an rms of 0.707} -body {
    set w [waves sine.txt]
    measure::rms [dict get $w time] [measure::column $w sig] 0 3e-6
} -match near -result {0.70711 0.001}

test peak-negative {a larger negative swing sets the peak} -body {
    measure::peak_magnitude {0 1 2 3} {0 2 -3 0} 0 3
} -result 3

test peak-positive {a larger positive swing sets the peak} -body {
    measure::peak_magnitude {0 1 2 3} {0 3 -2 0} 0 3
} -result 3

# Thresholds
proc triangle_thresholds {} {
    set w [waves triangle.txt]
    set input [measure::difference $w hp vref]
    measure::thresholds [dict get $w time] $input [measure::column $w out] 0.9 0 8e-6
}

test thresholds-rise {the output rises at +6 mV} -body {
    dict get [triangle_thresholds] rise
} -match near -result {0.006 0.0001}

test thresholds-fall {the output falls at -4 mV} -body {
    dict get [triangle_thresholds] fall
} -match near -result {-0.004 0.0001}

test thresholds-midpoint {the thresholds centre on +1 mV} -body {
    measure::midpoint [triangle_thresholds]
} -match near -result {0.001 0.0001}

test thresholds-missing {an output that never falls fails} -body {
    set w [waves triangle.txt]
    measure::thresholds [dict get $w time] [measure::column $w hp] [measure::column $w out] 0.9 0 3.5e-6
} -returnCodes error -match glob -result {*never crosses 0.9 on a fall*}

# Offset against hp's resting level
proc resting_offset {args} {
    set w [waves resting.txt]
    set input [measure::difference $w vref hp]
    measure::offset_from_rest [dict get $w time] $input [measure::column $w data] 0.9 1e-6 10e-6 {*}$args
}

test resting-thresholds {data rises with vref less hp at +7 mV and falls at -3 mV} -body {
    set w [waves resting.txt]
    set thresholds [measure::thresholds [dict get $w time] [measure::difference $w vref hp] [measure::column $w data] 0.9 1e-6 10e-6]
    list [format %.4f [dict get $thresholds rise]] [format %.4f [dict get $thresholds fall]]
} -result {0.0070 -0.0030}

test resting-offset {the midpoint less a resting level 2 mV off vref is +4 mV} -body {
    resting_offset 0.1e-6 0.9e-6
} -match near -result {0.004 0.0001}

test resting-offset-vref {read with no rest window it would be the +2 mV against vref} -body {
    set w [waves resting.txt]
    set input [measure::difference $w vref hp]
    measure::midpoint [measure::thresholds [dict get $w time] $input [measure::column $w data] 0.9 1e-6 10e-6]
} -match near -result {0.002 0.0001}

test resting-outside {a rest window past the end fails} -body {
    resting_offset 10e-6 11e-6
} -returnCodes error -match glob -result {*outside the waveform*}

test resting-no-switch {a ramp window where data never switches fails} -body {
    set w [waves resting.txt]
    set input [measure::difference $w vref hp]
    measure::offset_from_rest [dict get $w time] $input [measure::column $w data] 0.9 0 1e-6 0.1e-6 0.9e-6
} -returnCodes error -match glob -result {*never crosses*}

# Chips
proc chips_of {name} {
    set w [waves $name]
    measure::chip_errors [dict get $w time] [measure::column $w data] {1 0 0 1 0 1 1 0} 0 2e-6 0.5e-6 1.8
}

test chips-clean {the pattern as sent has no error} -body {
    chips_of chips.txt
} -result 0

test chips-flipped {one flipped chip is one error} -body {
    chips_of chips_flipped.txt
} -result 1

test chips-middle {a chip at mid-rail is an error} -body {
    chips_of chips_middle.txt
} -result 1

test chips-swapped {the pattern sent in reverse gives errors} -body {
    set w [waves chips.txt]
    measure::chip_errors [dict get $w time] [measure::column $w data] {0 1 1 0 1 0 0 1} 0 2e-6 0.5e-6 1.8
} -result 8

test ripple-on-ramp {a 0.1 mV sine on a ramp has 0.2 mV of ripple} -body {
    set w [waves ripple.txt]
    measure::ripple [dict get $w time] [measure::column $w hp] 0 1e-6
} -match near -result {0.2e-3 0.005e-3}

test ripple-flat {a straight ramp has none} -body {
    measure::ripple {0 1 2} {0 1 2} 0 2
} -match near -result {0 1e-12}

# Edge excursions at hp, against its resting level before the chips
proc edge_of {name {chips {1 0 0 1 0 1 1 0}} {idle 1}} {
    set w [waves $name]
    set time [dict get $w time]
    set offset [measure::less_rest $time [measure::difference $w vref hp] 0 1e-6]
    measure::hp_edge $time $offset $chips 1e-6 2e-6 $idle
}

test edge-first-weak {a weak first falling edge is found} -body {
    edge_of edges_first_weak.txt
} -match near -result {0.011 1e-6}

test edge-last-weak {a weak last falling edge is found} -body {
    edge_of edges_last_weak.txt
} -match near -result {0.011 1e-6}

test edge-rise-weak {a weak rising edge is found} -body {
    edge_of edges_rise_weak.txt
} -match near -result {0.012 1e-6}

test edge-wrong-sign {a pulse the wrong way into a 1 chip gives the tail left before it} -body {
    edge_of edges_wrong_sign.txt
} -match near -result {-0.001 1e-6}

test edge-from-idle {leaving the idle level is an edge} -body {
    edge_of edges_from_idle.txt {0 1 1 0 1 0 0 1} 1
} -match near -result {0.009 1e-6}

test edge-idle-low {with a low idle level the first chip is no edge} -body {
    edge_of edges_from_idle.txt {0 1 1 0 1 0 0 1} 0
} -match near -result {0.014 1e-6}

test edge-against-vref {read against vref, the weakest edge would lose the 3 mV resting level} -body {
    set w [waves edges_rise_weak.txt]
    measure::hp_edge [dict get $w time] [measure::difference $w vref hp] {1 0 0 1 0 1 1 0} 1e-6 2e-6 1
} -match near -result {0.009 1e-6}

test edge-swapped-sign {hp taken the wrong way up finds no excursion, far from the 11 mV} -body {
    set w [waves edges_first_weak.txt]
    set time [dict get $w time]
    set offset [measure::less_rest $time [measure::difference $w hp vref] 0 1e-6]
    expr {[measure::hp_edge $time $offset {1 0 0 1 0 1 1 0} 1e-6 2e-6 1] <= 0.001}
} -result 1

test rest-outside {a resting window before the waveform fails} -body {
    measure::less_rest {0 1 2} {1 1 1} -1 0.5
} -returnCodes error -match glob -result {*outside the waveform*}

test edges-counted {three 20 MHz pulses in 120 ns give six edges} -body {
    set w [waves square.txt]
    measure::edge_count [dict get $w time] [measure::column $w clk] 0.9 0 120e-9
} -result 6

test edges-none {a flat level has no edges} -body {
    measure::edge_count {0 1 2} {1.8 1.8 1.8} 0.9 0 2
} -result 0

test edge-no-chips {an empty chip list fails} -body {
    edge_of edges_first_weak.txt {}
} -returnCodes error -match glob -result {*no chips given}

test edge-garbled-chip {a chip that is not 0 or 1 fails} -body {
    edge_of edges_first_weak.txt {1 0 x 1 0 1 1 0}
} -returnCodes error -match glob -result {*a chip must be 0 or 1, not x}

test edge-no-change {a pattern that never changes fails} -body {
    edge_of edges_first_weak.txt {1 1 1 1}
} -returnCodes error -match glob -result {*never change*}

test edge-too-long {chips past the end of the waveform fail} -body {
    edge_of edges_first_weak.txt {1 0 0 1 0 1 1 0 1}
} -returnCodes error -match glob -result {*outside the waveform*}

test edge-short-column {a column shorter than time fails} -body {
    set w [waves edges_first_weak.txt]
    measure::hp_edge [dict get $w time] [lrange [measure::column $w hp] 1 end] {1 0} 1e-6 2e-6 1
} -returnCodes error -match glob -result {*times for*values}

# Edge figures
test edges-rise-slower {a slower rise sets the delay} -body {
    set figures [measure::edge_figures 300e-9 250e-9]
    list [format %.4g [dict get $figures delay]] [format %.4g [dict get $figures asymmetry]]
} -result {3e-07 5e-08}

test edges-fall-slower {a slower fall sets the delay} -body {
    format %.4g [dict get [measure::edge_figures 250e-9 300e-9] delay]
} -result 3e-07

test edges-asymmetry-sign {asymmetry is a magnitude in both orders} -body {
    expr {[dict get [measure::edge_figures 250e-9 300e-9] asymmetry] == [dict get [measure::edge_figures 300e-9 250e-9] asymmetry]}
} -result 1

# Trim figures
test trim-top-smaller {the smaller excursion is taken when code 31 moves less} -body {
    dict get [measure::trim_figures 12.0 0.5 -10.0] halfrange
} -match near -result {10.5 1e-9}

test trim-bottom-smaller {the smaller excursion is taken when code 0 moves less} -body {
    dict get [measure::trim_figures 9.0 0.5 -12.0] halfrange
} -match near -result {8.5 1e-9}

test trim-wrong-way {a DAC that acts the wrong way gives a negative range} -body {
    set figures [measure::trim_figures -12.0 0.0 12.0]
    list [expr {[dict get $figures halfrange] < 0}] [expr {[dict get $figures lsb] < 0}]
} -result {1 1}

test trim-lsb {31 steps over 24.8 mV are 0.8 mV} -body {
    dict get [measure::trim_figures 12.4 0.0 -12.4] lsb
} -match near -result {0.8 1e-9}

# Phase margin
proc margin_of {name} {
    set w [waves $name]
    measure::phase_margin [dict get $w frequency] [dict get $w loop_db] [dict get $w loop_deg]
}

test margin-known {80 dB with poles at 1 kHz and 20 MHz has 65.5 deg at 9.10 MHz} -body {
    set loop [margin_of loop.txt]
    list [format %.1f [dict get $loop margin]] [format %.2f [expr {[dict get $loop unity] / 1e6}]]
} -result {65.5 9.10}

test margin-inverted {a loop closed with the wrong sign fails} -body {
    margin_of loop_inverted.txt
} -returnCodes error -match glob -result {*feedback sign is wrong}

test margin-no-gain {a loop below 0 dB at the lowest frequency fails} -body {
    measure::phase_margin {1e3 1e4} {-1 -20} {0 -45}
} -returnCodes error -match glob -result {*below 0 dB*}

test margin-no-crossing {a loop that never falls to 0 dB fails} -body {
    measure::phase_margin {1e3 1e4 1e5} {60 50 40} {0 -45 -90}
} -returnCodes error -match glob -result {*no fall crossing*}

test margin-short-column {a phase column shorter than frequency fails} -body {
    measure::phase_margin {1e3 1e4 1e5} {60 50 40} {0 -45}
} -returnCodes error -match glob -result {*differ in length}

# Carrier waveforms for the transmitter measurements
proc carrier {amplitude offset frequency periods {points 50}} {
    set xs {}
    set ys {}
    set count [expr {$periods * $points}]
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$index / ($frequency * $points)}]
        lappend xs $x
        lappend ys [expr {$offset + $amplitude * sin(2 * 3.141592653589793 * $frequency * $x)}]
    }
    return [list $xs $ys]
}

# Square clock of 50 ns, with chosen periods left out or split by a glitch
proc square {periods {missing {}} {split {}}} {
    set xs {}
    set ys {}
    for {set index 0} {$index < $periods} {incr index} {
        set start [expr {$index * 50e-9}]
        set high [expr {$index in $missing ? 0.0 : 1.8}]
        set offsets {1e-9 24e-9 26e-9 49e-9}
        set levels [list $high $high 0.0 0.0]
        if {$index in $split} {
            set offsets {1e-9 24e-9 26e-9 35e-9 36e-9 38e-9 39e-9 49e-9}
            set levels {1.8 1.8 0.0 0.0 1.8 1.8 0.0 0.0}
        }
        foreach offset $offsets level $levels {
            lappend xs [expr {$start + $offset}]
            lappend ys $level
        }
    }
    return [list $xs $ys]
}

# Amplitude steps of a tank with a 0.48 us envelope, one value per 50 ns period
proc envelope {before after edge} {
    set found {}
    for {set index 1} {$index <= 80} {incr index} {
        set end [expr {$index * 50e-9}]
        set value [expr {$end <= $edge ? $before : $after + ($before - $after) * exp(-($end - $edge) / 0.48e-6)}]
        lappend found [list $end $value]
    }
    return $found
}

test amplitude-known {a 2 V sine reads 2 V} -body {
    lassign [carrier 2.0 0.0 20e6 10] xs ys
    measure::amplitude $xs $ys 0 500e-9
} -match near -result {2.0 0.002}

test amplitude-offset {an offset does not count} -body {
    lassign [carrier 1.5 0.7 20e6 10] xs ys
    measure::amplitude $xs $ys 0 500e-9
} -match near -result {1.5 0.002}

test amplitude-empty {an empty window fails} -body {
    lassign [carrier 1.5 0.0 20e6 10] xs ys
    measure::amplitude $xs $ys 100e-9 100e-9
} -returnCodes error -match glob -result {*empty window*}

test change-known {1.0 V falling to 0.85 V is 15%} -body {
    measure::change_pct 1.0 0.85
} -match near -result {15.0 1e-9}

test change-sign {a rise reads negative} -body {
    measure::change_pct 0.85 1.0
} -match near -result {-17.647 0.001}

test change-no-reference {a zero reference fails} -body {
    measure::change_pct 0.0 0.85
} -returnCodes error -match glob -result {*not positive}

test period-known {a 20 MHz carrier has a 50 ns period} -body {
    lassign [carrier 1.0 0.0 20e6 10] xs ys
    expr {[measure::carrier_period $xs $ys 0.0 10e-9 500e-9] * 1e9}
} -match near -result {50.0 0.01}

test period-flat {a carrier that never crosses fails} -body {
    lassign [carrier 1.0 2.0 20e6 10] xs ys
    measure::carrier_period $xs $ys 0.0 0 500e-9
} -returnCodes error -match glob -result {*fewer than two rising crossings*}

test period-amplitudes-count {ten periods give ten amplitudes of 1 V} -body {
    lassign [carrier 1.0 0.0 20e6 10] xs ys
    set found [measure::period_amplitudes $xs $ys 0 500e-9 50e-9]
    list [llength $found] [format %.3f [lindex $found end 1]]
} -result {10 1.000}

test period-amplitudes-none {a window shorter than one period fails} -body {
    lassign [carrier 1.0 0.0 20e6 10] xs ys
    measure::period_amplitudes $xs $ys 0 40e-9 50e-9
} -returnCodes error -match glob -result {*no whole period*}

test settle-fall {a fall with a 0.48 us envelope settles to 10% in ln 10 times 0.48 us} -body {
    expr {[measure::settle_time [envelope 1.0 0.85 1e-6] 1e-6 4e-6 0.1] * 1e6}
} -match near -result {1.105 0.05}

test settle-rise {a rise settles in the same time} -body {
    expr {[measure::settle_time [envelope 0.85 1.0 1e-6] 1e-6 4e-6 0.1] * 1e6}
} -match near -result {1.105 0.05}

test settle-tighter {a 1% band takes twice as long} -body {
    expr {[measure::settle_time [envelope 1.0 0.85 1e-6] 1e-6 4e-6 0.01] * 1e6}
} -match near -result {2.21 0.1}

test settle-no-step {an edge that moves nothing fails} -body {
    measure::settle_time [envelope 1.0 1.0 1e-6] 1e-6 4e-6 0.1
} -returnCodes error -match glob -result {*does not change*}

test settle-no-periods {an edge past the amplitudes fails} -body {
    measure::settle_time [envelope 1.0 0.85 1e-6] 5e-6 6e-6 0.1
} -returnCodes error -match glob -result {*too few periods*}

test gaps-none {a steady clock has no gaps} -body {
    lassign [square 40] xs ys
    measure::clock_gaps $xs $ys 0.9 0 2e-6 50e-9
} -result 0

test gaps-missing {one missing period is one gap} -body {
    lassign [square 40 {20}] xs ys
    measure::clock_gaps $xs $ys 0.9 0 2e-6 50e-9
} -result 1

test gaps-split {a glitch inside a period counts} -body {
    lassign [square 40 {} {10}] xs ys
    expr {[measure::clock_gaps $xs $ys 0.9 0 2e-6 50e-9] > 0}
} -result 1

test gaps-stopped {a clock that stops before the end counts} -body {
    lassign [square 40 {36 37 38 39}] xs ys
    expr {[measure::clock_gaps $xs $ys 0.9 0 2e-6 50e-9] > 0}
} -result 1

test gaps-no-clock {a flat clock fails} -body {
    measure::clock_gaps {0 1e-6 2e-6} {0 0 0} 0.9 0 2e-6 50e-9
} -returnCodes error -match glob -result {*fewer than two clock edges*}

test across-larger-second {the larger of two pairs is taken, larger second} -body {
    measure::largest_across {0 1 2} {{{0 3 0} {0 0 0}} {{0 5 0} {0 0 0}}} 0 2
} -match near -result {5.0 1e-9}

test across-larger-first {the larger of two pairs is taken, larger first} -body {
    measure::largest_across {0 1 2} {{{0 5 0} {0 0 0}} {{0 3 0} {0 0 0}}} 0 2
} -match near -result {5.0 1e-9}

test across-sign {a negative difference counts by its size} -body {
    measure::largest_across {0 1 2} {{{0 1 0} {0 7 0}}} 0 2
} -match near -result {6.0 1e-9}

test across-short {a short column fails} -body {
    measure::largest_across {0 1 2} {{{0 1} {0 0 0}}} 0 2
} -returnCodes error -match glob -result {*differs in length*}

test across-none {no pairs fail} -body {
    measure::largest_across {0 1 2} {} 0 2
} -returnCodes error -match glob -result {*no node pairs*}

# Reports
test report-format {a figure prints as name = value} -body {
    measure::report delay_ns 312.5
} -output "delay_ns = 312.5\n"

test report-nan {a figure that is no number fails} -body {
    measure::report delay_ns nan
} -returnCodes error -match glob -result {*not a finite number*}

test report-empty {an empty figure fails} -body {
    measure::report delay_ns {}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
