# Clock start-up time
source [file join [file dirname [info script]] .. measure.tcl]

# Find where the first run of good periods ends
#
# A period runs from one rising crossing to the next and is good when it
# holds exactly one falling crossing, its duty lies within the limits and its
# length is within 10% of the carrier period, so that a burst of glitches
# never counts as a clock. Returns an empty string if no run is complete.
proc good_run_end {xs ys level from count low high period} {
    set rises [lmap x [measure::crossings $xs $ys $level rise] {expr {$x >= $from ? $x : [continue]}}]
    set falls [measure::crossings $xs $ys $level fall]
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

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set fc [expr {[info exists env(SIGNOFF_FC)] ? $env(SIGNOFF_FC) : 2.0e7}]
    set waves [measure::load [file join [measure::run_folder] startup.txt]]
    set time [measure::column $waves time]
    set clk [measure::column $waves clk]
    set supply [measure::column $waves vdd]

    # Time from the supply at 90% to sixteen good periods in a row
    set ready [measure::first_crossing $time $supply [expr {0.9 * $vdd}] rise 0]
    puts [format "startup: supply at 90%% at %.3f us" [expr {$ready * 1e6}]]
    set done [good_run_end $time $clk [expr {$vdd / 2}] $ready 16 45 55 [expr {1.0 / $fc}]]
    if {$done eq ""} {
        error [format "no run of sixteen good periods within %.2f us of the supply at 90%%" [expr {([lindex $time end] - $ready) * 1e6}]]
    }
    measure::report clock_us [expr {($done - $ready) * 1e6}]
}
