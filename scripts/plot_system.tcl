# Whole-circuit plot
#
# Writes doc/system_tt.png from the waveforms of a system run: the chips sent,
# hp less vref and data. Usage: tclsh scripts/plot_system.tcl RUN_FOLDER PNG
source [file join [file dirname [info script]] measure.tcl]

lassign $argv folder image
set waves [measure::load [file join $folder system.txt]]
set time [measure::column $waves time]
set start [measure::first_crossing $time [measure::column $waves mark] 0.5 rise 0]

# Thin the waveforms to the pattern, one point each 20 ns
set data_file [file join $folder plot.dat]
set channel [open $data_file w]
set next 0.0
foreach t $time amp [measure::column $waves amp] hp [measure::column $waves xdut.hp] \
        vref [measure::column $waves xdut.vref] data [measure::column $waves data] {
    if {$t >= $start - 2e-6 && $t >= $next} {
        puts $channel [format "%.4f %.4f %.3f %.4f" [expr {($t - $start) * 1e6}] $amp [expr {($hp - $vref) * 1e3}] $data]
        set next [expr {$t + 20e-9}]
    }
}
close $channel

# Draw three panels
puts "plot: writing $image"
set stop [format %.1f [expr {([lindex $time end] - $start) * 1e6}]]
set script [string map [list @DATA@ $data_file @IMAGE@ $image @STOP@ $stop] {
set terminal pngcairo size 1200,600 font ",10"
set output "@IMAGE@"
set multiplot layout 3,1
set lmargin 10
set grid
set xrange [-2:@STOP@]
set ylabel "carrier amplitude"
plot "@DATA@" using 1:2 with lines notitle
set ylabel "hp - vref (mV)"
plot "@DATA@" using 1:3 with lines notitle
set ylabel "data (V)"
set xlabel "time from the first chip (us)"
plot "@DATA@" using 1:4 with lines notitle
unset multiplot
}]
set channel [open |[list gnuplot] w]
puts $channel $script
close $channel
