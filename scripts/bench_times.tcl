# Bench run times
#
# Prints the wall time of each bench's runs in a signoff output
# folder, from the times its deck and log were written.
set folder [lindex $argv 0]
set total 0
foreach bench [lsort [glob -nocomplain -type d -directory [file join $folder spec] *]] {
    set seconds 0
    set runs 0
    foreach log [glob -nocomplain -directory $bench */run.log] {
        set deck [file join [file dirname $log] run.sp]
        if {[file exists $deck]} {
            incr seconds [expr {[file mtime $log] - [file mtime $deck]}]
            incr runs
        }
    }
    puts [format "%-12s %3d runs %6d s" [file tail $bench] $runs $seconds]
    incr total $seconds
}
puts [format "%-12s %17d s" total $total]
