# Comparator hysteresis
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::load [file join [measure::run_folder] hyst.txt]]
    set time [measure::column $waves time]
    set out [measure::column $waves out]
    set input [measure::difference $waves vref hp]
    set level [expr {$vdd / 2}]

    # Split the two triangles where the input first returns to its bottom
    set top [tcl::mathfunc::max {*}$input]
    set bottom [tcl::mathfunc::min {*}$input]
    set turn [measure::first_crossing $time $input [expr {0.9 * $top}] rise 0]
    set split [measure::first_crossing $time $input [expr {0.9 * $bottom}] fall $turn]

    # Find both thresholds on each triangle
    foreach name {fast slow} from [list 1e-6 $split] to [list $split [lindex $time end]] {
        set thresholds [measure::thresholds $time $input $out $level $from $to]
        set upper [expr {[dict get $thresholds rise] * 1e3}]
        set lower [expr {[dict get $thresholds fall] * 1e3}]
        puts [format "hyst: %s ramp, upper %.3f mV, lower %.3f mV" $name $upper $lower]
        set width($name) [expr {$upper - $lower}]
    }
    measure::report hysteresis_mv $width(slow)
    measure::report rate_change_mv [expr {$width(fast) - $width(slow)}]
}
