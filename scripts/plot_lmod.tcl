# Transmitter plot
#
# Writes a picture of the pad voltage at ac1 and tx_logic from the waveforms
# of an lmod_edges run. Usage: tclsh scripts/plot_lmod.tcl RUN_FOLDER PNG
source [file join [file dirname [info script]] measure.tcl]

lassign $argv folder image
set waves [measure::load [file join $folder lmod_edges.txt]]
set time [measure::column $waves time]

# Write the pad and tx in microseconds
set data_file [file join $folder plot.dat]
set channel [open $data_file w]
foreach t $time pad [measure::column $waves ac1] tx [measure::column $waves tx_logic] {
    puts $channel [format "%.5f %.4f %.4f" [expr {$t * 1e6}] $pad $tx]
}
close $channel

# Draw two panels
puts "plot: writing $image"
set script [string map [list @DATA@ $data_file @IMAGE@ $image] {
set terminal pngcairo size 1200,450 font ",10" noenhanced
set output "@IMAGE@"
set multiplot layout 2,1
set lmargin 10
set grid
set ylabel "ac1 (V)"
plot "@DATA@" using 1:2 with lines lw 0.5 notitle
set ylabel "tx_logic (V)"
set yrange [-0.2:2.0]
set xlabel "time (us)"
plot "@DATA@" using 1:3 with lines notitle
unset multiplot
}]
set channel [open |[list gnuplot] w]
puts $channel $script
close $channel
