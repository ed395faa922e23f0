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

test system-12 {system_12 sends the model's 12 chips from seed 1} -body {
    expr {[deck_chips system_12.sp] eq [prbs_chips 12 1]}
} -result 1

test system-locked {system sends bits 1 0 0 1} -body {
    deck_chips system.sp
} -result {1 0 0 1 0 1 1 0}

cleanupTests
