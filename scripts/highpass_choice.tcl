# High-pass gain and time constant on the model
#
# Usage: tclsh scripts/highpass_choice.tcl FOLDER CORNER...
# FOLDER/CORNER holds a model bench run (signoff sim ... model --out
# FOLDER/CORNER). Each corner's fitted parameters are kept, and the gain and
# Rf Cf are scaled from the drawn 4 and 2.5 us. Writes FOLDER/choice_CORNER.csv.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model characterise.tcl]

set gains {2 4 6}
set times_us {1.5 2.5 4}
set drawn_gain 4.0
set drawn_us 2.5
set patterns {
    prbs64 {pattern prbs chips 64 seed 1}
    prbs12 {pattern prbs chips 12 seed 1}
    locked {pattern locked}
}

# Read the parameters a model bench printed ahead of its transistor run
proc fitted {folder corner} {
    set path [lindex [glob -nocomplain [file join $folder $corner spec model ${corner}* command.log]] 0]
    if {$path eq ""} {
        error "highpass_choice: no model bench run for $corner in $folder"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters {}
    foreach line [split $text \n] {
        if {[regexp {^transistor_rise_ns\s*=} $line]} {
            break
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set parameters $name $value
        }
    }
    foreach name {hp_gain hp_us hp_band_mhz search_offset_mv offset_mv} {
        if {![dict exists $parameters $name]} {
            error "highpass_choice: the $corner run printed no $name"
        }
    }
    return $parameters
}

# Scale the amplifier to another gain and Rf Cf
#
# The gain is changed by Cf with Cin kept, because Cin is also the second
# low-pass capacitor, and the closed-loop band follows the feedback factor
# 1 / (gain + 1).
proc scaled {parameters gain time_us} {
    global drawn_gain drawn_us
    set fitted_gain [dict get $parameters hp_gain]
    dict set parameters hp_gain [expr {$fitted_gain * $gain / $drawn_gain}]
    dict set parameters hp_us [expr {[dict get $parameters hp_us] * $time_us / $drawn_us}]
    dict set parameters hp_band_mhz [expr {[dict get $parameters hp_band_mhz] * ($drawn_gain + 1) / ($gain + 1)}]
    return $parameters
}

if {$argc < 2} {
    puts stderr "usage: tclsh scripts/highpass_choice.tcl FOLDER CORNER..."
    exit 1
}
set folder [file normalize [lindex $argv 0]]
foreach corner [lrange $argv 1 end] {
    set parameters [fitted $folder $corner]
    set channel [open [file join $folder choice_$corner.csv] w]
    puts $channel "gain,time_us,corner,carrier_mhz,input_v,depth_pct,offset_mv,pattern,chip_errors,chips"
    foreach gain $gains {
        foreach time_us $times_us {
            puts "highpass_choice: $corner, gain $gain, Rf Cf $time_us us"
            set amplifier [scaled $parameters $gain $time_us]
            foreach carrier_mhz {20 40} {
                foreach input_v {1 5} {
                    foreach depth_pct {20 10} {
                        foreach offset_mv {-3 0 3} {
                            set changed [characterise::forced_offset $amplifier $offset_mv]
                            foreach {pattern arguments} $patterns {
                                set run [concat {mode decode} $arguments [list fc_hz [expr {$carrier_mhz * 1e6}] \
                                    vin_pk $input_v depth [expr {$depth_pct / 100.0}]]]
                                set figures [characterise::model_run $changed $run]
                                puts $channel [join [list $gain $time_us $corner $carrier_mhz $input_v $depth_pct \
                                    $offset_mv $pattern [characterise::figure $figures chip_errors] \
                                    [characterise::figure $figures chips]] ,]
                            }
                        }
                    }
                }
            }
            flush $channel
        }
    }
    close $channel
    puts "highpass_choice: wrote choice_$corner.csv"
}
