# Attenuator MIM voltage at 5.5 V on the pads
source [file join [file dirname [info script]] .. measure.tcl]

measure::main {
    set waves [measure::load [file join [measure::run_folder] overdrive.txt]]
    set time [measure::column $waves time]
    set from [lindex $time 0]
    set to [lindex $time end]

    # Take the largest magnitude across each of the five units of both attenuators
    set largest 0.0
    foreach side {1 2} {
        set pad [measure::column $waves pad$side]
        set mid [measure::column $waves xatt$side.mid]
        set out [measure::column $waves a$side]
        set upper {}
        set lower {}
        foreach p $pad m $mid o $out {
            lappend upper [expr {$p - $m}]
            lappend lower [expr {$m - $o}]
        }
        foreach {unit wave} [list C1A $upper C1B $lower C2 $out] {
            set peak [measure::peak_magnitude $time $wave $from $to]
            puts "attenuator $side $unit: [format %.3f $peak] V"
            set largest [expr {max($largest, $peak)}]
        }
    }
    measure::report mim_max_v $largest
}
