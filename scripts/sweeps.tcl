# Model sweep record
#
# Runs the model bench at every locked corner with its sweeps, then writes
# doc/sweeps.rst and doc/sweeps.png. Usage: tclsh scripts/sweeps.tcl [read]
# ("read" reuses the runs already in build/sweeps).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set corners {tt ss_cold ss_hot ff_hot}
set folder build/sweeps
set mode [expr {$argc ? [lindex $argv 0] : "run"}]

# Run each corner in the background, four at once
if {$mode eq "run"} {
    file delete -force $folder
    file mkdir $folder
    set jobs {}
    foreach corner $corners {
        puts "sweeps: model bench at $corner"
        lappend jobs [exec signoff sim signoff/sawdem.toml model --corner $corner --samples 0 \
            --at sweeps=1 --out $folder/$corner > $folder/$corner.log 2>@1 &]
    }
    foreach job $jobs {
        while {[file exists /proc/$job]} {
            after 5000
        }
    }
}

# Read each corner's table of chip errors
set sweeps {}
foreach corner $corners {
    set path $folder/$corner/spec/model/$corner/sweeps.csv
    if {![file exists $path]} {
        error "sweeps: no $path (see $folder/$corner.log)"
    }
    set channel [open $path r]
    gets $channel
    while {[gets $channel line] >= 0} {
        lassign [split $line ,] sweep value errors chips
        dict lappend sweeps $sweep [list $corner $value $errors $chips]
    }
    close $channel
}

# Write the record
set titles {
    depth_pct {Modulation index} %
    carrier_mhz {Carrier frequency} MHz
    input_v {Input level} V
    rate_kbps {Data rate} kb/s
    hysteresis_mv {Hysteresis} mV
    offset_after_trim_mv {Offset left after trim} mV
}
set lines {}
lappend lines "Model sweeps" "============" ""
lappend lines "These tables come from \`make sweeps\`, which runs the model bench of" \
    "signoff/sawdem.toml at each locked corner with its sweeps. Each corner's model takes" \
    "its parameters from the block runs of that same run, on the extracted core. Every" \
    "point decodes a 64-chip pseudo-random pattern (seed 1) after calibration, with the" \
    "coil (Q = 30) and, unless swept, 20 MHz, 1 V peak, 20% index and 250 kb/s. Each" \
    "figure is the number of chip errors. The model is characterised at 20 MHz and 1 V," \
    "so the carrier and input-level sweeps extrapolate its peak detector." ""
foreach {sweep title unit} $titles {
    lappend lines $title [string repeat - [string length $title]] ""
    set values {}
    foreach entry [dict get $sweeps $sweep] {
        lassign $entry corner value errors
        if {$value ni $values} {
            lappend values $value
        }
        set table($corner,$value) $errors
    }
    set header [list "$title ($unit)" {*}$corners]
    set widths [lmap cell $header {expr {max(8, [string length $cell])}}]
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    lappend lines $rule
    lappend lines [join [lmap cell $header width $widths {format "%-*s" $width $cell}] " "]
    lappend lines $rule
    foreach value $values {
        set row [list $value]
        foreach corner $corners {
            lappend row $table($corner,$value)
        }
        lappend lines [join [lmap cell $row width $widths {format "%-*s" $width $cell}] " "]
    }
    lappend lines $rule ""
}
set channel [open doc/sweeps.rst w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "sweeps: wrote doc/sweeps.rst"

# Plot chip errors against index and input level
foreach {sweep file} {depth_pct depth.dat input_v level.dat} {
    set channel [open $folder/$file w]
    foreach corner $corners {
        puts $channel "# $corner"
        foreach entry [dict get $sweeps $sweep] {
            lassign $entry name value errors
            if {$name eq $corner} {
                puts $channel "$value $errors"
            }
        }
        puts $channel "\n"
    }
    close $channel
}
set script [string map [list @DEPTH@ $folder/depth.dat @LEVEL@ $folder/level.dat @IMAGE@ doc/sweeps.png] {
set terminal pngcairo size 900,360 font ",10"
set output "@IMAGE@"
set multiplot layout 1,2 title "Chip errors in 64 chips, model (make sweeps)"
set ylabel "chip errors"
set grid
set key top right
set xlabel "modulation index (%)"
plot for [i=0:3] "@DEPTH@" index i using 1:2 with linespoints title word("tt ss\\_cold ss\\_hot ff\\_hot", i+1)
set xlabel "input level (V peak)"
plot for [i=0:3] "@LEVEL@" index i using 1:2 with linespoints title word("tt ss\\_cold ss\\_hot ff\\_hot", i+1)
unset multiplot
}]
set channel [open $folder/sweeps.gp w]
puts $channel $script
close $channel
exec gnuplot $folder/sweeps.gp
puts "sweeps: wrote doc/sweeps.png"
