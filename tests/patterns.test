# Chip pattern tests
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Return the model's pseudo-random chips: x^7 + x^6 + 1, Manchester coded
proc prbs_chips {count seed} {
    set shift [expr {$seed & 0x7f}]
    set chips {}
    for {set index 0} {$index < $count / 2} {incr index} {
        set bit [expr {($shift >> 6) & 1}]
        set shift [expr {(($shift << 1) & 0x7f) | ($bit ^ (($shift >> 5) & 1))}]
        lappend chips $bit [expr {1 - $bit}]
    }
    return $chips
}

# Read the chips a deck sets for chips.spice
proc deck_chips {name} {
    set channel [open [file join $::root benches $name] r]
    set text [read $channel]
    close $channel
    if {![regexp {set chips = \(([^)]*)\)} $text -> chips]} {
        error "$name sets no chips"
    }
    return [regexp -all -inline {\S+} $chips]
}

puts "patterns.test: decks in [file join $root benches]"

test prbs-start {seed 1 starts with six 0 bits} -body {
    prbs_chips 12 1
} -result {0 1 0 1 0 1 0 1 0 1 0 1}

test prbs-later {the 64-chip pattern turns to a 1 bit at its seventh bit} -body {
    lrange [prbs_chips 64 1] 12 15
} -result {1 0 0 1}

# Return Manchester chips of a list of bits
proc manchester {bits} {
    set chips {}
    foreach bit $bits {
        lappend chips $bit [expr {1 - $bit}]
    }
    return $chips
}

# Return the lengths of the runs of equal chips, each with its level
proc chip_runs {chips} {
    set runs {}
    set level [lindex $chips 0]
    set length 0
    foreach chip $chips {
        if {$chip == $level} {
            incr length
        } else {
            lappend runs $level$length
            set level $chip
            set length 1
        }
    }
    lappend runs $level$length
    return [lsort -unique $runs]
}

test message-12 {the 12-chip message is bits 0 1 1 0 0 1} -body {
    expr {[deck_chips message_12.spice] eq [manchester {0 1 1 0 0 1}]}
} -result 1

test message-12-runs {the 12-chip message holds single and double chips of both levels} -body {
    chip_runs [deck_chips message_12.spice]
} -result {01 02 11 12}

test system-second {system sends the 12-chip message second} -body {
    set channel [open [file join $root benches system.sp] r]
    set text [read $channel]
    close $channel
    list [regexp {\.include message_12\.spice} $text] [regexp {set second_chips = \( \$chips \)} $text]
} -result {1 1}

test system-locked {system sends bits 1 0 0 1} -body {
    deck_chips system.sp
} -result {1 0 0 1 0 1 1 0}

cleanupTests
