# Waveforms with known answers
#
# Writes the measurement library's test waveforms into the folder given as the
# only argument, in the layout of ngspice's wrdata with wr_vecnames and
# wr_singlescale. The answers are stated in tests/measure.test.

proc write_waves {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.7e $value}] {  }]"
    }
    close $channel
}

# Return a trapezoid pulse train: 20 MHz, 30% high, 1 ns edges, 0 to 1.8 V
proc square_rows {} {
    set period 50e-9
    set edge 1e-9
    set high [expr {0.3 * $period}]
    set rows {}
    for {set cycle 0} {$cycle < 10} {incr cycle} {
        set start [expr {$cycle * $period}]
        foreach {offset value} [list 0 0.0 $edge 1.8 [expr {$high}] 1.8 [expr {$high + $edge}] 0.0] {
            lappend rows [list [expr {$start + $offset}] $value]
        }
    }
    lappend rows [list [expr {10 * $period}] 0.0]
    return $rows
}

# Return a comparator output after one input step, with thresholds upper and lower
proc switched {input out upper lower} {
    if {$input >= $upper} {
        return 1.8
    } elseif {$input <= $lower} {
        return 0.0
    }
    return $out
}

# Return a triangle at hp with an output that switches at +6 mV and -4 mV
proc triangle_rows {} {
    set vref 0.9
    set rows {}
    set out 0.0
    for {set step 0} {$step <= 8000} {incr step} {
        set time [expr {$step * 1e-9}]
        set phase [expr {fmod($time, 8e-6)}]
        if {$phase < 4e-6} {
            set offset [expr {-0.02 + 0.01e6 * $phase}]
        } else {
            set offset [expr {0.02 - 0.01e6 * ($phase - 4e-6)}]
        }
        set out [switched $offset $out 0.006 -0.004]
        lappend rows [list $time [expr {$vref + $offset}] $vref $out]
    }
    return $rows
}

# Return hp resting 2 mV above vref, then a triangle at hp
#
# The comparator's input is vref less hp. data rises where it reaches +7 mV
# and falls where it reaches -3 mV, so the midpoint is +2 mV against vref and
# +4 mV against the resting level of -2 mV.
proc resting_rows {} {
    set vref 0.9
    set rows {}
    set data 0.0
    for {set step 0} {$step <= 10000} {incr step} {
        set time [expr {$step * 1e-9}]
        if {$time < 1e-6} {
            set input -0.002
        } elseif {$time < 2e-6} {
            set input [expr {-0.002 - 0.018e6 * ($time - 1e-6)}]
        } elseif {$time < 6e-6} {
            set input [expr {-0.02 + 0.01e6 * ($time - 2e-6)}]
        } else {
            set input [expr {0.02 - 0.01e6 * ($time - 6e-6)}]
        }
        set data [switched $input $data 0.007 -0.003]
        lappend rows [list $time [expr {$vref - $input}] $vref $data]
    }
    return $rows
}

# Return a data waveform for chips 1 0 0 1 0 1 1 0, each edge 0.6 us late
proc chip_rows {chips {middle -1}} {
    set rows {}
    set index 0
    foreach chip $chips {
        set start [expr {$index * 2e-6}]
        set value [expr {$chip ? 1.8 : 0.0}]
        if {$index == $middle} {
            set value 0.9
        }
        lappend rows [list [expr {$start + 0.6e-6}] $value] [list [expr {$start + 2.6e-6 - 1e-9}] $value]
        incr index
    }
    return [linsert $rows 0 [list 0.0 1.8]]
}

# Return a sine of 1 MHz over 3 us
proc sine_rows {} {
    set rows {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend rows [list $time [expr {sin(2 * acos(-1) * 1e6 * $time)}]]
    }
    return $rows
}

# Return hp and vref for chips from 1 us on, with a pulse at each change
#
# hp rests 3 mV above vref and moves against the carrier, so each peak is
# given as vref less hp less its resting value. Each pulse peaks 0.3 us into
# its chip at the value given for that chip index and falls to a quarter of it
# by the chip's end. A chip with no change decays to a quarter of where it
# began.
proc pulse_rows {chips idle peaks} {
    set vref 0.9
    set rest [expr {$vref + 0.003}]
    set start 1e-6
    set rows [list [list 0.0 $rest $vref] [list $start $rest $vref]]
    set offset 0.0
    set before $idle
    set index 0
    foreach chip $chips {
        set from [expr {$start + $index * 2e-6}]
        if {$chip != $before} {
            set peak [dict get $peaks $index]
            lappend rows [list [expr {$from + 0.3e-6}] [expr {$rest - $peak}] $vref]
            set offset [expr {$peak / 4}]
        } else {
            set offset [expr {$offset / 4}]
        }
        lappend rows [list [expr {$from + 2e-6}] [expr {$rest - $offset}] $vref]
        set before $chip
        incr index
    }
    lappend rows [list [expr {$start + $index * 2e-6 + 0.5e-6}] [expr {$rest - $offset / 4}] $vref]
    return $rows
}

# Return a 0.1 mV sine of 20 MHz on a 1 mV/us ramp
proc ripple_rows {} {
    set rows {}
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend rows [list $time [expr {0.9 + 1e3 * $time + 1e-4 * sin(2 * acos(-1) * 20e6 * $time)}]]
    }
    return $rows
}

# Return a 20 MHz clock: five periods at 70% high, then twenty at 50%
proc startup_rows {} {
    set rows {}
    for {set cycle 0} {$cycle < 25} {incr cycle} {
        set start [expr {$cycle * 50e-9}]
        set high [expr {$cycle < 5 ? 35e-9 : 25e-9}]
        lappend rows [list $start 0.0] [list [expr {$start + 0.5e-9}] 1.8]
        lappend rows [list [expr {$start + $high}] 1.8] [list [expr {$start + $high + 0.5e-9}] 0.0]
    }
    lappend rows [list 1.25e-6 0.0]
    return $rows
}

# Return a carrier amplitude stepped down at 2 us and up at 6 us, and data
# falling fall_delay after the first step and rising rise_delay after the second
proc step_rows {fall_delay rise_delay} {
    set rows {}
    foreach {time amp} {0 1 2e-6 1 2.001e-6 0.667 6e-6 0.667 6.001e-6 1 9e-6 1} {
        lappend rows [list $time $amp]
    }
    set data {}
    foreach {time value} [list 0 1.8 [expr {2e-6 + $fall_delay}] 1.8 [expr {2.002e-6 + $fall_delay}] 0.0 \
                             [expr {6e-6 + $rise_delay}] 0.0 [expr {6.002e-6 + $rise_delay}] 1.8 9e-6 1.8] {
        lappend data [list $time $value]
    }
    set times [lsort -real -unique [concat [lmap row $rows {lindex $row 0}] [lmap row $data {lindex $row 0}]]]
    set result {}
    foreach time $times {
        lappend result [list $time [interpolate $rows $time] [interpolate $data $time]]
    }
    return $result
}

# Return a carrier stepped at 2 us and back at 4 us, the first step up or
# down, with data following each step after its own delay
proc pair_rows {first first_delay second_delay} {
    set low 0.667
    if {$first eq "rise"} {
        lassign [list $low 1 0.0 1.8] before after data_before data_after
    } else {
        lassign [list 1 $low 1.8 0.0] before after data_before data_after
    }
    set amp [list [list 0 $before] [list 2e-6 $before] [list 2.001e-6 $after] [list 4e-6 $after] \
                 [list 4.001e-6 $before] [list 6e-6 $before]]
    set first_edge [expr {2e-6 + $first_delay}]
    set second_edge [expr {4e-6 + $second_delay}]
    set data [list [list 0 $data_before] [list $first_edge $data_before] [list [expr {$first_edge + 2e-9}] $data_after] \
                  [list $second_edge $data_after] [list [expr {$second_edge + 2e-9}] $data_before] [list 6e-6 $data_before]]
    set times [lsort -real -unique [concat [lmap row $amp {lindex $row 0}] [lmap row $data {lindex $row 0}]]]
    return [lmap time $times {list $time [interpolate $amp $time] [interpolate $data $time]}]
}

# Return a loop gain of 80 dB with poles at 1 kHz and 20 MHz, in dB and degrees
proc loop_rows {{sign 1}} {
    set rows {}
    for {set point 0} {$point <= 320} {incr point} {
        set frequency [expr {10 * 10 ** ($point / 40.0)}]
        set magnitude [expr {1e4 / sqrt((1 + ($frequency / 1e3) ** 2) * (1 + ($frequency / 2e7) ** 2))}]
        set phase [expr {-(atan($frequency / 1e3) + atan($frequency / 2e7)) * 180 / acos(-1)}]
        if {$sign < 0} {
            set phase [expr {$phase + 180}]
        }
        lappend rows [list $frequency [expr {20 * log10($magnitude)}] $phase]
    }
    return $rows
}

# Return the value of a piecewise-linear list of time and value pairs
proc interpolate {points time} {
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$time <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        lassign $point t0 v0
    }
    return $v0
}

set folder [lindex $argv 0]
file mkdir $folder
puts "generate: waveforms in $folder"

write_waves [file join $folder square.txt] {time v(clk)} [square_rows]
write_waves [file join $folder triangle.txt] {time v(hp) v(vref) v(out)} [triangle_rows]
write_waves [file join $folder resting.txt] {time v(hp) v(vref) v(data)} [resting_rows]
write_waves [file join $folder chips.txt] {time v(data)} [chip_rows {1 0 0 1 0 1 1 0}]
write_waves [file join $folder chips_flipped.txt] {time v(data)} [chip_rows {1 0 0 1 1 1 1 0}]
write_waves [file join $folder chips_middle.txt] {time v(data)} [chip_rows {1 0 0 1 0 1 1 0} 6]
write_waves [file join $folder sine.txt] {time v(sig)} [sine_rows]
set pattern {1 0 0 1 0 1 1 0}
write_waves [file join $folder edges_first_weak.txt] {time v(hp) v(vref)} [pulse_rows $pattern 1 {1 -0.011 3 0.014 4 -0.016 5 0.020 7 -0.018}]
write_waves [file join $folder edges_last_weak.txt] {time v(hp) v(vref)} [pulse_rows $pattern 1 {1 -0.018 3 0.014 4 -0.016 5 0.020 7 -0.011}]
write_waves [file join $folder edges_rise_weak.txt] {time v(hp) v(vref)} [pulse_rows $pattern 1 {1 -0.016 3 0.014 4 -0.018 5 0.012 7 -0.020}]
write_waves [file join $folder edges_wrong_sign.txt] {time v(hp) v(vref)} [pulse_rows $pattern 1 {1 -0.016 3 -0.010 4 -0.014 5 0.020 7 -0.018}]
write_waves [file join $folder edges_from_idle.txt] {time v(hp) v(vref)} [pulse_rows {0 1 1 0 1 0 0 1} 1 {0 -0.009 1 0.020 3 -0.015 4 0.014 5 -0.016 7 0.018}]
write_waves [file join $folder steps.txt] {time v(amp) v(data)} [step_rows 300e-9 200e-9]
write_waves [file join $folder steps_late.txt] {time v(amp) v(data)} [step_rows 4.5e-6 200e-9]
write_waves [file join $folder pair_rise_first.txt] {time v(amp) v(data)} [pair_rows rise 200e-9 450e-9]
write_waves [file join $folder pair_fall_first.txt] {time v(amp) v(data)} [pair_rows fall 450e-9 200e-9]
write_waves [file join $folder pair_late.txt] {time v(amp) v(data)} [pair_rows rise 2.2e-6 450e-9]
write_waves [file join $folder loop.txt] {frequency loop_db loop_deg} [loop_rows]
write_waves [file join $folder loop_inverted.txt] {frequency loop_db loop_deg} [loop_rows -1]
write_waves [file join $folder ripple.txt] {time v(hp)} [ripple_rows]
write_waves [file join $folder startup.txt] {time v(clk)} [startup_rows]
write_waves [file join $folder ramp.txt] {time v(ramp)} {{0 0} {0.5 0.5} {1 1}}
write_waves [file join $folder peaks_first.txt] {time v(sig)} {{0 0} {1 3} {2 0} {3 2} {4 0}}
write_waves [file join $folder peaks_second.txt] {time v(sig)} {{0 0} {1 2} {2 0} {3 3} {4 0}}

# Broken files
close [open [file join $folder empty.txt] w]
write_waves [file join $folder header_only.txt] {time v(sig)} {}
set channel [open [file join $folder garbled.txt] w]
puts $channel " time  v(sig)\n 0.0  1.0\n 1e-9  abc\n 2e-9  0.5"
close $channel
set channel [open [file join $folder short_row.txt] w]
puts $channel " time  v(a)  v(b)\n 0.0  1.0  2.0\n 1e-9  1.5\n 2e-9  0.5  0.1"
close $channel
set channel [open [file join $folder chips_list.txt] w]
puts $channel "0 1 1 0 1 0 0 1 1 0 "
close $channel
close [open [file join $folder chips_empty.txt] w]
set channel [open [file join $folder chips_garbled.txt] w]
puts $channel "1 0 0 1 0 l 1 0"
close $channel
set channel [open [file join $folder chip_time.txt] w]
puts $channel "1e-06"
close $channel
set channel [open [file join $folder chip_time_two.txt] w]
puts $channel "1e-06 2e-06"
close $channel
set channel [open [file join $folder chip_time_garbled.txt] w]
puts $channel "1e-O6"
close $channel
set channel [open [file join $folder no_header.txt] w]
puts $channel " 0.0  1.0\n 1e-9  1.5\n 2e-9  0.5"
close $channel
