# sawdem_cal through the stock flow

proc say {text} {
    puts stderr "logic_flow: $text"
}

proc fail {text} {
    say "error: $text"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing [file tail $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run one tool, its output to a log, and stop on its failure
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set lines [split [string trimright [read_text $log]] \n]
        puts stderr [join [lrange $lines end-30 end] \n]
        fail "[lindex $args 0] failed, see $log"
    }
}

# Set up the work folder
set started [clock milliseconds]
set root [pwd]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set flow_home $env(FLOW_HOME)
set lib_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)/flow]
} else {
    set work [file normalize build/flow]
}
file delete -force $work
file mkdir $work
cd $work

# Yosys's abc hangs on a long TMPDIR where TERM is unset.
set env(TMPDIR) /tmp

# Start the flow's make afresh, so that a calling make passes it none of its variables.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

set make [list make -f $flow_home/Makefile FLOW_HOME=$flow_home \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2]
set results $work/results/sky130hd/sawdem_cal/base
set reports $work/reports/sky130hd/sawdem_cal/base
set logs $work/logs/sky130hd/sawdem_cal/base

# Synthesise, place and route
say "flow in $work"
run $work/flow.log {*}$make finish
say "routed in [expr {([clock milliseconds] - $started) / 1000}] s"

# Check the layout in KLayout
# The stock deck asks for four threads and leaves the front-end rules off. Its
# copy runs on one thread with them on, so the tie cell's npc spacing is checked.
set deck [read_text $flow_home/platforms/sky130hd/drc/sky130hd.lydrc]
if {[regsub -line {^threads\(\d+\)} $deck {threads(1)} deck] != 1
        || [regsub -line {^FEOL\s*=\s*false} $deck {FEOL = true} deck] != 1} {
    fail "the DRC deck no longer sets threads and FEOL where expected"
}
write_text $work/sky130hd.lydrc $deck
run $work/drc.log {*}$make KLAYOUT_DRC_FILE=$work/sky130hd.lydrc drc

# Count violations
set route_markers [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
if {![regexp {<items>(.*)</items>} [read_text $reports/6_drc.lyrdb] -> items]} {
    fail "6_drc.lyrdb holds no item list"
}
set drc_markers [regexp -all {<item>} $items]
set found [regexp -all -inline {ANT-0002\] Found (\d+) net violations} [read_text $logs/5_2_route.log]]
if {$found eq ""} {
    fail "the route log has no antenna check"
}
set antenna_nets [lindex $found end]
say "router $route_markers, KLayout $drc_markers, antenna nets $antenna_nets"

# Time the final layout at each corner
# Each corner gets its own session with one Liberty, the committed SDC and the
# flow's extraction. The typical session gives the power, with the default
# input activity of a toggle in ten clock periods.
set corners {
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    typical sky130_fd_sc_hd__tt_025C_1v80.lib
}
set slacks {}
foreach {corner lib} $corners {
    write_text $work/sta_$corner.tcl [subst {
read_liberty $lib_dir/$lib
read_db $results/6_final.odb
read_sdc $root/flow/sawdem_cal.sdc
set_propagated_clock \[all_clocks\]
read_spef $results/6_final.spef
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_power -digits 4
}]
    run $work/sta_$corner.log openroad -no_init -exit -threads 1 $work/sta_$corner.tcl
    set text [read_text $work/sta_$corner.log]
    if {[regexp -nocase -line {^.*(warning|error|unconstrained|unclocked).*$} $text line]} {
        fail "$corner session says '$line', see $work/sta_$corner.log"
    }
    if {![regexp {worst slack max (\S+)} $text -> setup]
            || ![regexp {worst slack min (\S+)} $text -> hold]
            || ![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> watts]
            || ![string is double -strict $setup]
            || ![string is double -strict $hold]
            || ![string is double -strict $watts]} {
        fail "$corner session gives no slack or power, see $work/sta_$corner.log"
    }
    say "$corner: setup $setup ns, hold $hold ns, [format %.4g [expr {$watts * 1e6}]] uW"
    if {$corner eq "typical"} {
        set typical_watts $watts
    } else {
        lappend slacks $setup $hold
    }
}

# Report figures
puts "violations = [expr {$route_markers + $drc_markers + $antenna_nets}]"
puts "worst_slack_ns = [tcl::mathfunc::min {*}$slacks]"
puts "supply_ua = [format %.2f [expr {$typical_watts / 1.8 * 1e6}]]"
say "done in [expr {([clock milliseconds] - $started) / 1000}] s"
