# Waveform measurements
package provide sawdem::measure 1.0

namespace eval measure {
    namespace export *
}

# Read a wrdata file written with wr_vecnames and wr_singlescale
proc measure::load {path} {
    if {![file exists $path]} {
        error "measure: no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "measure: $path holds no waveform (fewer than two rows)"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header line of vector names"
        }
        dict set waves $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "measure: $path line $row has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "measure: $path line $row has a value that is not a number: $value"
            }
            dict lappend waves $name $value
        }
    }
    return $waves
}

# Read a chip list written by a deck, such as 1 0 0 1
proc measure::load_chips {path} {
    if {![file exists $path]} {
        error "measure: no chip list $path"
    }
    set channel [open $path r]
    set chips [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {![llength $chips]} {
        error "measure: $path holds no chips"
    }
    foreach chip $chips {
        if {$chip ni {0 1}} {
            error "measure: $path has a chip that is not 0 or 1: $chip"
        }
    }
    return $chips
}

# Read a file that holds one number, as ngspice's echo writes it
proc measure::load_number {path} {
    if {![file exists $path]} {
        error "measure: no number file $path"
    }
    set channel [open $path r]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $words] != 1 || ![string is double -strict [lindex $words 0]]} {
        error "measure: $path does not hold one number: [join $words]"
    }
    return [lindex $words 0]
}

# Look up a column by its name, with or without v()
proc measure::column {waves name} {
    set lower [string tolower $name]
    set keys [list $name "v($name)" $lower "v($lower)"]
    if {[regexp {^i\((.*)\)$} $lower -> source]} {
        lappend keys "$source#branch"
    }
    foreach key $keys {
        if {[dict exists $waves $key]} {
            return [dict get $waves $key]
        }
    }
    error "measure: no vector $name among [dict keys $waves]"
}

# Subtract one column from another, as hp less vref
proc measure::difference {waves name reference} {
    return [lmap value [column $waves $name] base [column $waves $reference] {expr {$value - $base}}]
}

# Find every crossing of a level, by linear interpolation
proc measure::crossings {xs ys level edge} {
    if {$edge ni {rise fall either}} {
        error "measure: edge must be rise, fall or either, not $edge"
    }
    set found {}
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x1 [lrange $xs 1 end] y1 [lrange $ys 1 end] {
        set rising [expr {$y0 < $level && $y1 >= $level}]
        set falling [expr {$y0 > $level && $y1 <= $level}]
        if {$rising && $edge ne "fall" || $falling && $edge ne "rise"} {
            lappend found [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    return $found
}

proc measure::first_crossing {xs ys level edge after} {
    foreach x [crossings $xs $ys $level $edge] {
        if {$x > $after} {
            return $x
        }
    }
    error "measure: no $edge crossing of $level after $after"
}

proc measure::value_at {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure: $x lies outside the waveform ([lindex $xs 0] to [lindex $xs end])"
    }
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Cut a waveform to a window, with interpolated end points
proc measure::window {xs ys from to} {
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    set wx [list $from]
    set wy [list [value_at $xs $ys $from]]
    foreach x $xs y $ys {
        if {$x > $from && $x < $to} {
            lappend wx $x
            lappend wy $y
        }
    }
    lappend wx $to
    lappend wy [value_at $xs $ys $to]
    return [list $wx $wy]
}

proc measure::mean {xs ys from to} {
    lassign [window $xs $ys $from $to] wx wy
    set area 0.0
    foreach x0 [lrange $wx 0 end-1] x1 [lrange $wx 1 end] y0 [lrange $wy 0 end-1] y1 [lrange $wy 1 end] {
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($x1 - $x0)}]
    }
    return [expr {$area / ($to - $from)}]
}

proc measure::extreme {xs ys from to which} {
    lassign [window $xs $ys $from $to] wx wy
    switch -- $which {
        max {return [tcl::mathfunc::max {*}$wy]}
        min {return [tcl::mathfunc::min {*}$wy]}
        default {error "measure: extreme takes max or min, not $which"}
    }
}

# List whole periods between two times as {start period duty_pct}
proc measure::periods {xs ys level from to} {
    set rises {}
    foreach x [crossings $xs $ys $level rise] {
        if {$x >= $from && $x <= $to} {
            lappend rises $x
        }
    }
    set falls [crossings $xs $ys $level fall]
    set found {}
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        set high {}
        foreach x $falls {
            if {$x > $start && $x < $end} {
                lappend high $x
            }
        }
        if {[llength $high] != 1} {
            error "measure: [llength $high] falling crossings in the period from $start to $end"
        }
        set period [expr {$end - $start}]
        lappend found [list $start $period [expr {100.0 * ([lindex $high 0] - $start) / $period}]]
    }
    return $found
}

proc measure::duty {xs ys level from to} {
    set periods [periods $xs $ys $level $from $to]
    if {[llength $periods] < 2} {
        error "measure: fewer than two whole periods between $from and $to"
    }
    set high 0.0
    set total 0.0
    foreach entry $periods {
        lassign $entry start period percent
        set high [expr {$high + $period * $percent / 100.0}]
        set total [expr {$total + $period}]
    }
    return [expr {100.0 * $high / $total}]
}

# Find where the first run of good periods ends
#
# A period runs from one rising crossing to the next and is good when it
# holds exactly one falling crossing, its duty lies within the limits and its
# length is within 10% of the carrier period, so that a burst of glitches
# never counts as a clock. Returns an empty string if no run is complete.
proc measure::good_run_end {xs ys level from count low high period} {
    set rises [lmap x [crossings $xs $ys $level rise] {expr {$x >= $from ? $x : [continue]}}]
    set falls [crossings $xs $ys $level fall]
    set run 0
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        set inside [lmap x $falls {expr {$x > $start && $x < $end ? $x : [continue]}}]
        set length [expr {$end - $start}]
        set good 0
        if {[llength $inside] == 1 && abs($length - $period) <= 0.1 * $period} {
            set duty [expr {100.0 * ([lindex $inside 0] - $start) / $length}]
            set good [expr {$duty >= $low && $duty <= $high}]
        }
        set run [expr {$good ? $run + 1 : 0}]
        if {$run == $count} {
            return $end
        }
    }
    return ""
}

# Root-mean-square deviation from the mean over a window
proc measure::rms {xs ys from to} {
    set mean [mean $xs $ys $from $to]
    set square [lmap value $ys {expr {($value - $mean) ** 2}}]
    return [expr {sqrt([mean $xs $square $from $to])}]
}

# Largest magnitude of a waveform over a window, either sign
proc measure::peak_magnitude {xs ys from to} {
    return [expr {max(abs([extreme $xs $ys $from $to max]), abs([extreme $xs $ys $from $to min]))}]
}

# Find the input at the output's upward and downward switching points
proc measure::thresholds {xs input output level from to} {
    lassign [window $xs $output $from $to] wx wy
    set result {}
    foreach edge {rise fall} {
        set times [crossings $wx $wy $level $edge]
        if {![llength $times]} {
            error "measure: the output never crosses $level on a $edge between $from and $to"
        }
        dict set result $edge [value_at $xs $input [lindex $times 0]]
    }
    return $result
}

# Midpoint of the two switching points, the offset of a comparator
proc measure::midpoint {thresholds} {
    return [expr {([dict get $thresholds rise] + [dict get $thresholds fall]) / 2.0}]
}

# Take the threshold midpoint less the input's resting level
#
# The input is the comparator's differential input, and the resting level its
# mean over a window with no drive, so an amplifier's offset ahead of the
# comparator does not count as the comparator's.
proc measure::offset_from_rest {xs input output level from to rest_from rest_to} {
    set rest [mean $xs $input $rest_from $rest_to]
    set middle [midpoint [thresholds $xs $input $output $level $from $to]]
    return [expr {$middle - $rest}]
}

# Subtract a waveform's mean over a window from every value
proc measure::less_rest {xs ys from to} {
    set rest [mean $xs $ys $from $to]
    return [lmap value $ys {expr {$value - $rest}}]
}

# Count edges of a logic waveform within a window
proc measure::edge_count {xs ys level from to} {
    lassign [window $xs $ys $from $to] wx wy
    return [llength [crossings $wx $wy $level either]]
}

# Count wrong chips, each sampled at its centre plus a fixed delay
proc measure::chip_errors {xs data chips start chip_time delay vdd} {
    set errors 0
    set index 0
    foreach chip $chips {
        set time [expr {$start + ($index + 0.5) * $chip_time + $delay}]
        set value [value_at $xs $data $time]
        if {$value > 0.3 * $vdd && $value < 0.7 * $vdd} {
            incr errors
        } elseif {($value >= 0.7 * $vdd) != ($chip == 1)} {
            incr errors
        }
        incr index
    }
    return $errors
}

# Find the weakest excursion past the resting level after a change of chip
#
# offset is the comparator's input less its resting level, vref less hp less
# the same before the pattern, so it rises with the carrier. Into a 1 chip the
# excursion is its largest value within that chip, into a 0 chip the largest
# negative one. The chip before the first is the idle level. The waveform
# must cover every chip.
proc measure::hp_edge {xs offset chips start chip_time idle} {
    if {![llength $chips]} {
        error "measure: no chips given"
    }
    if {[llength $xs] != [llength $offset]} {
        error "measure: [llength $xs] times for [llength $offset] values"
    }
    foreach chip [linsert $chips 0 $idle] {
        if {$chip ni {0 1}} {
            error "measure: a chip must be 0 or 1, not $chip"
        }
    }
    set stop [expr {$start + [llength $chips] * $chip_time}]
    if {$start < [lindex $xs 0] || $stop > [lindex $xs end]} {
        error "measure: the chips from $start to $stop lie outside the waveform ([lindex $xs 0] to [lindex $xs end])"
    }
    set excursions {}
    set before $idle
    set index 0
    foreach chip $chips {
        if {$chip != $before} {
            set from [expr {$start + $index * $chip_time}]
            set to [expr {$from + $chip_time}]
            if {$chip == 1} {
                lappend excursions [extreme $xs $offset $from $to max]
            } else {
                lappend excursions [expr {-[extreme $xs $offset $from $to min]}]
            }
        }
        set before $chip
        incr index
    }
    if {![llength $excursions]} {
        error "measure: the chips never change, so there is no edge"
    }
    return [tcl::mathfunc::min {*}$excursions]
}

# Peak-to-peak ripple about the straight line through a window's end points
proc measure::ripple {xs ys from to} {
    lassign [window $xs $ys $from $to] wx wy
    set first [lindex $wy 0]
    set slope [expr {([lindex $wy end] - $first) / ($to - $from)}]
    set residues [lmap x $wx y $wy {expr {$y - $first - $slope * ($x - $from)}}]
    return [expr {[tcl::mathfunc::max {*}$residues] - [tcl::mathfunc::min {*}$residues]}]
}

# Delays of data from a carrier step down and the step back up
#
# The amplitude falls once and rises once. Returns the fall and rise delays
# to the data crossings at half the supply.
proc measure::step_delays {xs amp data vdd} {
    set middle [expr {(1.0 + [tcl::mathfunc::min {*}$amp]) / 2}]
    set fall_step [first_crossing $xs $amp $middle fall 0]
    set rise_step [first_crossing $xs $amp $middle rise $fall_step]
    set fall [expr {[first_crossing $xs $data [expr {$vdd / 2}] fall $fall_step] - $fall_step}]
    set rise [expr {[first_crossing $xs $data [expr {$vdd / 2}] rise $rise_step] - $rise_step}]
    if {$fall > $rise_step - $fall_step} {
        error "measure: data fell only after the carrier rose again"
    }
    return [dict create fall $fall rise $rise fall_step $fall_step rise_step $rise_step]
}

# Delays of data from two carrier steps in turn, from a time on
#
# The first step after from may go either way and the second goes back. Data
# must follow the first step before the second comes. Returns the direction
# of the first step, both step times and both delays.
proc measure::pair_delays {xs amp data vdd from} {
    set middle [expr {(1.0 + [tcl::mathfunc::min {*}$amp]) / 2}]
    set half [expr {$vdd / 2}]
    set rises [lmap x [crossings $xs $amp $middle rise] {expr {$x > $from ? $x : [continue]}}]
    set falls [lmap x [crossings $xs $amp $middle fall] {expr {$x > $from ? $x : [continue]}}]
    if {![llength $rises] || ![llength $falls]} {
        error "measure: no pair of carrier steps after $from"
    }
    if {[lindex $rises 0] < [lindex $falls 0]} {
        set first rise
        set second fall
        set first_step [lindex $rises 0]
        set second_step [lindex [lmap x $falls {expr {$x > $first_step ? $x : [continue]}}] 0]
    } else {
        set first fall
        set second rise
        set first_step [lindex $falls 0]
        set second_step [lindex [lmap x $rises {expr {$x > $first_step ? $x : [continue]}}] 0]
    }
    if {$second_step eq ""} {
        error "measure: the carrier never steps back after $first_step"
    }
    set first_delay [expr {[first_crossing $xs $data $half $first $first_step] - $first_step}]
    if {$first_delay > $second_step - $first_step} {
        error "measure: data followed the first step of the pair only after the second"
    }
    set second_delay [expr {[first_crossing $xs $data $half $second $second_step] - $second_step}]
    return [dict create first $first $first $first_delay $second $second_delay \
        first_step $first_step second_step $second_step]
}

# Take the slower edge and the difference between the two
proc measure::edge_figures {rise fall} {
    return [dict create delay [expr {max($rise, $fall)}] asymmetry [expr {abs($rise - $fall)}]]
}

# Take the smaller trim excursion from mid-code and the step per code
#
# Trip points are input-referred. A higher code must lower the trip point, so
# both excursions are positive when the DAC acts the right way.
proc measure::trim_figures {trip_bottom trip_middle trip_top} {
    set down [expr {$trip_middle - $trip_top}]
    set up [expr {$trip_bottom - $trip_middle}]
    return [dict create halfrange [expr {min($down, $up)}] lsb [expr {($trip_bottom - $trip_top) / 31.0}]]
}

# Phase margin and unity-gain frequency of a loop gain in dB and degrees
#
# The loop must have gain at the lowest frequency and a phase near zero there,
# which a loop closed with the wrong sign does not.
proc measure::phase_margin {frequency gain phase} {
    if {[llength $frequency] != [llength $gain] || [llength $frequency] != [llength $phase]} {
        error "measure: frequency, gain and phase differ in length"
    }
    if {[lindex $gain 0] <= 0} {
        error "measure: the loop gain is below 0 dB at the lowest frequency"
    }
    if {abs([lindex $phase 0]) > 30} {
        error "measure: the loop phase starts at [lindex $phase 0] deg, not near 0, so the feedback sign is wrong"
    }
    set unity [first_crossing $frequency $gain 0 fall [lindex $frequency 0]]
    set margin [expr {180.0 + [value_at $frequency $phase $unity]}]
    return [dict create margin $margin unity $unity]
}

# Crossings of a level in one direction, from from to to inclusive
proc measure::crossings_between {xs ys level edge from to} {
    return [lmap x [crossings $xs $ys $level $edge] {expr {$x >= $from && $x <= $to ? $x : [continue]}}]
}

# Mean spacing of a carrier's rising crossings of a level
proc measure::carrier_period {xs ys level from to} {
    set rises [crossings_between $xs $ys $level rise $from $to]
    if {[llength $rises] < 2} {
        error "measure: fewer than two rising crossings of $level between $from and $to"
    }
    return [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
}

# Carrier amplitude over a window of whole periods, from its rms about the mean
proc measure::amplitude {xs ys from to} {
    return [expr {sqrt(2.0) * [rms $xs $ys $from $to]}]
}

# Fall of an amplitude from low to high, in percent of low
proc measure::change_pct {low high} {
    if {$low <= 0} {
        error "measure: the reference amplitude is $low, not positive"
    }
    return [expr {100.0 * (1.0 - $high / $low)}]
}

# List {end amplitude} for each whole period from from to to
proc measure::period_amplitudes {xs ys from to period} {
    set count [expr {int(($to - $from) / $period + 1e-9)}]
    if {$count < 1} {
        error "measure: no whole period of $period between $from and $to"
    }
    set found {}
    for {set index 1} {$index <= $count} {incr index} {
        set end [expr {$from + $index * $period}]
        lappend found [list $end [amplitude $xs $ys [expr {$end - $period}] $end]]
    }
    return $found
}

# Time from an edge until the amplitude stays within a fraction of its step
# The step runs from the last period before the edge to the last period before
# the next edge, so each edge is judged against the level it settles to.
proc measure::settle_time {amplitudes edge next fraction} {
    set before {}
    set inside {}
    foreach entry $amplitudes {
        lassign $entry end value
        if {$end <= $edge} {
            set before $value
        } elseif {$end <= $next} {
            lappend inside $entry
        }
    }
    if {$before eq "" || [llength $inside] < 2} {
        error "measure: too few periods about the edge at $edge"
    }
    set final [lindex $inside end 1]
    set band [expr {$fraction * abs($final - $before)}]
    if {$band <= 0} {
        error "measure: the amplitude does not change at the edge at $edge"
    }
    set settled ""
    foreach entry $inside {
        lassign $entry end value
        if {abs($value - $final) > $band} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $end
        }
    }
    return [expr {$settled - $edge}]
}

# Count clock periods that are missing or split: rising edges spaced more
# than 1.5 or less than 0.5 of the carrier period
proc measure::clock_gaps {xs ys level from to period} {
    set rises [crossings_between $xs $ys $level rise $from $to]
    if {[llength $rises] < 2} {
        error "measure: fewer than two clock edges between $from and $to"
    }
    set gaps 0
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        set length [expr {$end - $start}]
        if {$length > 1.5 * $period || $length < 0.5 * $period} {
            incr gaps
        }
    }
    if {$to - [lindex $rises end] > 1.5 * $period} {
        incr gaps
    }
    return $gaps
}

# Largest magnitude across any of a list of node pairs {a b}
proc measure::largest_across {xs pairs from to} {
    if {![llength $pairs]} {
        error "measure: no node pairs"
    }
    set largest 0.0
    foreach pair $pairs {
        lassign $pair a b
        if {[llength $a] != [llength $xs] || [llength $b] != [llength $xs]} {
            error "measure: a node column differs in length from time"
        }
        set across [lmap value $a base $b {expr {$value - $base}}]
        set largest [expr {max($largest, [peak_magnitude $xs $across $from $to])}]
    }
    return $largest
}

proc measure::report {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "measure: $name is not a finite number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

# Run a post script body; any error ends it with a message and a non-zero exit
proc measure::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "post: $message"
        exit 1
    }
}

proc measure::run_folder {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return $env(SIGNOFF_DIR)
}
