# Load modulator switch node and on-resistance with tx high
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set waves [measure::load [file join [measure::run_folder] lmod_alone.txt]]
    set time [measure::column $waves time]
    set stop [lindex $time end]
    set pad [measure::column $waves pad]
    set sw [measure::column $waves xdut.sw]
    set current [measure::column $waves i(vsource)]

    # Read the last 20 periods, well after the start
    set period [measure::carrier_period $time $pad 0.0 [expr {$stop / 2}] $stop]
    set from [expr {$stop - 20 * $period}]
    set swing [measure::peak_magnitude $time $sw $from $stop]
    set amplitude [measure::amplitude $time $current $from $stop]
    puts [format "lmod_alone: %.3f mA peak through the pad" [expr {$amplitude * 1e3}]]
    measure::report sw_peak_v $swing
    measure::report ron_ohm [expr {[measure::amplitude $time $sw $from $stop] / $amplitude}]
}
