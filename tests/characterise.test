# Model characterisation tests
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
configure -tmpdir [file join $root build tests]
file mkdir [file join $root build tests]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# Envelope step through an inverting high-pass amplifier
#
# env steps by 30 mV through an 80 ns pole at 1 us and back at 4 us, and hp
# follows with the given gain, time constant and band, sampled every 1 ns.
proc amplifier_response {gain tau band} {
    set step 0.1e-9
    set e 0.0
    set highpassed 0.0
    set x 0.0
    set time {}
    set envelope {}
    set output {}
    for {set n 0} {$n <= 60000} {incr n} {
        set t [expr {$n * $step}]
        if {$n % 10 == 0} {
            lappend time $t
            lappend envelope $e
            lappend output $x
        }
        set target [expr {$t > 1e-6 && $t < 4e-6 ? 0.03 : 0.0}]
        set change [expr {($target - $e) * $step / 80e-9}]
        set e [expr {$e + $change}]
        set highpassed [expr {$highpassed + $change - $highpassed * $step / $tau}]
        set x [expr {$x + (-$gain * $highpassed - $x) * $step / $band}]
    }
    return [list $time $envelope $output]
}

test highpass-known {gain, time constant and band of a known amplifier} -body {
    lassign [amplifier_response 4.0 2.5e-6 40e-9] time envelope output
    lassign [characterise::highpass_band $time $envelope $output 0.5e-6 6e-6] gain tau band
    list [format %.2f $gain] [format %.2f [expr {$tau * 1e6}]] [format %.0f [expr {$band * 1e9}]]
} -match glob -result {4.0? 2.[45]? [34]?}

test highpass-gain-six {a larger gain and a shorter time constant are told apart} -body {
    lassign [amplifier_response 6.0 1.5e-6 40e-9] time envelope output
    lassign [characterise::highpass_band $time $envelope $output 0.5e-6 6e-6] gain tau
    list [format %.1f $gain] [format %.1f [expr {$tau * 1e6}]]
} -result {6.0 1.5}

test highpass-non-inverting {hp moving with env gives a negative gain} -body {
    lassign [amplifier_response -4.0 2.5e-6 40e-9] time envelope output
    lindex [characterise::highpass_band $time $envelope $output 0.5e-6 6e-6] 0
} -match near -result {-4.0 0.1}

test highpass-no-step {an envelope that never moves fails} -body {
    characterise::highpass_fit {0 1e-9 2e-9 3e-9} {0.5 0.5 0.5 0.5} {0 0 0 0} 40e-9 0 3e-9
} -returnCodes error -result {the high-pass fit has no step to work on}

test lowpass-pole {a one-pole low-pass reaches 1 - 1/e after one time constant} -body {
    set time {}
    set values {0.0}
    for {set n 0} {$n <= 200} {incr n} {
        lappend time [expr {$n * 1e-9}]
    }
    lappend values {*}[lrepeat 200 1.0]
    lindex [characterise::lowpass $time $values 50e-9] 50
} -match near -result {0.632 0.01}

test forced-offset-both-ways {the decode offset moves from the search offset by the value} -body {
    set parameters {offset_mv 0.9 search_offset_mv 0.2}
    list [dict get [characterise::forced_offset $parameters -3] offset_mv] \
        [dict get [characterise::forced_offset $parameters 3] offset_mv]
} -result {-2.8 3.2}

test delay-known {delay, charge and power of a known comparator} -body {
    set delays [lmap overdrive {3 12 40} {expr {20 + 400 / $overdrive ** 0.7}}]
    lmap value [characterise::delay_fit {3 12 40} $delays] {format %.2f $value}
} -match glob -result {2?.?? 40?.?? 0.70}

test delay-order {the fit does not depend on the order of the steps} -body {
    set forward [characterise::delay_fit {3 12 40} {204 83 37}]
    set backward [characterise::delay_fit {40 12 3} {37 83 204}]
    expr {$forward eq $backward}
} -result 1

test delay-transistor {the tt comparator steps give a power near two thirds} -body {
    lassign [characterise::delay_fit {3 12 40} {203.75 83.4 37.5}] d0 charge power
    list [expr {$d0 < 10}] [format %.2f $power]
} -result {1 0.6?} -match glob

test delay-slower-with-overdrive {a comparator that slows with overdrive fails} -body {
    characterise::delay_fit {3 12 40} {37 83 204}
} -returnCodes error -result {the comparator gets no faster with overdrive}

test delay-not-positive {a zero delay fails} -body {
    characterise::delay_fit {3 12 40} {100 50 0}
} -returnCodes error -result {a comparator delay is not positive}

# Netlists for the ladder's capacitor ratios
proc write_netlist {name text} {
    return [makeFile $text $name]
}

set schematic {
.subckt sawdem_peak a1 a2 env vdd vss
XC1 hold vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2 hold vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC3 mid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
.subckt sawdem_hpf env hp sum vref hold ibias vdd vss
XC1 sum env sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
XC2 sum env sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
XC3 sum env sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
XC4 sum env sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
XC5 sum hp sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
.ends
}

test ladder-schematic {ratios from the blocks' own net names} -body {
    set ::env(SIGNOFF_NETLIST) [write_netlist schematic.spice $schematic]
    set characterise::names {hold xpeak.hold mid xpeak.mid stage xcomp.stage2}
    lmap ratio [characterise::ladder_caps] {format %.3f $ratio}
} -result {2.000 1.960}

test ladder-flat {ratios from a flat extraction, Cf left out} -body {
    set ::env(SIGNOFF_NETLIST) [write_netlist flat.spice {
.subckt sawdem_core a1 a2 hp sum vref hold vdd vss
X0 xpeak_hold vss sky130_fd_pr__cap_mim_m3_1 l=30 w=60
X1 vss xpeak_mid sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 env sum sky130_fd_pr__cap_mim_m3_1 l=21 w=42
X3 sum hp sky130_fd_pr__cap_mim_m3_1 l=21 w=21
.ends
}]
    set characterise::names {hold xpeak_hold mid xpeak_mid stage xcomp_stage2}
    lmap ratio [characterise::ladder_caps] {format %.3f $ratio}
} -result {2.000 0.980}

test ladder-no-cin {a netlist without Cin fails} -body {
    set ::env(SIGNOFF_NETLIST) [write_netlist no_cin.spice [string map {"sum env" "sum hp"} $schematic]]
    set characterise::names {hold xpeak.hold mid xpeak.mid stage xcomp.stage2}
    characterise::ladder_caps
} -returnCodes error -result {no MIM capacitor on env in the netlist}

# Windows of the comparator's DC sweeps
test sweep-coarse {the whole span in coarse steps} -body {
    characterise::sweep_window -25 25 1.0
} -result {-25.0m 25.0m 1.0m}

test sweep-fine {a fine window widens to the grid about a trip point} -body {
    characterise::sweep_window 2.27 4.27 0.1
} -result {2.2m 4.3m 0.1m}

test sweep-grid-point {a window edge on the grid stays there} -body {
    characterise::sweep_window -3.2 -1.2 0.1
} -result {-3.2m -1.2m 0.1m}

test sweep-clamped {a window past the span is held within it} -body {
    characterise::sweep_window 24.3 26.3 0.1
} -result {24.3m 25.0m 0.1m}

test sweep-outside {a window wholly outside the span fails} -body {
    characterise::sweep_window 30 32 0.1
} -returnCodes error -result {no sweep between 30 and 32 mV}

# Message files in the form the benches include
test message-good {the chips of a message file, first chip first} -body {
    characterise::message [makeFile "* message\n.control\nset chips = ( 0 1 1 0 1 0 )\n.endc\n" good.spice]
} -result {0 1 1 0 1 0}

test message-project {the 12-chip message starts with bit 0 and holds double chips of both levels} -body {
    set chips [join [characterise::message [file join $root benches message_12.spice]] ""]
    list [string length $chips] [string range $chips 0 1] [string match *00* $chips] [string match *11* $chips]
} -result {12 01 1 1}

test message-empty {a message with an empty chip list fails} -body {
    characterise::message [makeFile "* message\n.control\nset chips = ( )\n.endc\n" empty.spice]
} -returnCodes error -result {empty.spice sets an empty chip list}

test message-none {a file that sets no chips fails} -body {
    characterise::message [makeFile "* message\n.control\n.endc\n" none.spice]
} -returnCodes error -result {none.spice sets no chips}

test message-bad-chip {a chip that is neither 0 nor 1 fails} -body {
    characterise::message [makeFile "* message\n.control\nset chips = ( 0 1 2 0 )\n.endc\n" bad.spice]
} -returnCodes error -result {bad.spice holds a chip that is neither 0 nor 1: 2}

test message-missing {a message file that is not there fails} -body {
    characterise::message [file join [temporaryDirectory] nothing.spice]
} -returnCodes error -match glob -result {couldn't open *nothing.spice*}

cleanupTests
