# Trim logic benches

set root [pwd]
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "logic_bench: SIGNOFF_DIR is not set"
    exit 1
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder

set rtl [file join $root rtl sawdem_cal.sv]
set model [file join $root model sawdem_model.sv]
set bench [file join $root tests logic logic_bench.sv]
set reset_bench [file join $root tests logic reset_bench.sv]

# Run one step into its own log, or stop with the log's tail
proc step {name log args} {
    puts "logic_bench: $name"
    flush stdout
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] "\n"]
        close $channel
        puts stderr [join [lrange $lines end-30 end] "\n"]
        puts stderr "logic_bench: $name failed: $message"
        exit 1
    }
}

# Read the one figure a run printed
proc figure {log name} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $text]
    if {[llength $values] != 2} {
        puts stderr "logic_bench: $log holds no single '$name = N' line"
        exit 1
    }
    return [lindex $values 1]
}

# Build fresh
file delete -force [file join $folder verilator] [file join $folder reset_bench.vvp]

step "building the Verilator bench" [file join $folder verilator.log] \
    verilator --binary --timing --no-sched-zero-delay -j 2 \
    --Mdir [file join $folder verilator] --top-module logic_bench -o logic_bench \
    $rtl $model $bench
step "building the Icarus reset bench" [file join $folder iverilog.log] \
    iverilog -g2012 -o [file join $folder reset_bench.vvp] $rtl $reset_bench

# Run both
set bench_log [file join $folder logic_bench.log]
set reset_log [file join $folder reset_bench.log]
step "running the Verilator bench" $bench_log [file join $folder verilator logic_bench]
step "running the Icarus reset bench" $reset_log vvp -n [file join $folder reset_bench.vvp]

# Show the failed checks
set channel [open $bench_log r]
foreach line [split [read $channel] "\n"] {
    if {[string match "*FAIL*" $line]} {
        puts "logic_bench: $line"
    }
}
close $channel

puts "failures = [figure $bench_log failures]"
puts "unknown_outputs = [figure $reset_log unknown_outputs]"
