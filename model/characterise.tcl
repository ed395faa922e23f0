# sawdem model characterisation
source [file join [file dirname [info script]] .. scripts measure.tcl]

namespace eval characterise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable model [file join $root build model sawdem_model_run]
    variable folder
    variable vdd
    variable names
    variable rate 0
    variable edge_timing {hold_end 1.5 set_step 2.0 fall_step 5.0 rise_step 8.5 stop 10.0}
}

proc characterise::progress {message} {
    puts stderr "model: $message"
}

# Fill a deck template and run it in the run folder
#
# The filled deck and its log take the run's name, which defaults to the
# template's.
proc characterise::simulate {name {extra {}} {run {}}} {
    variable root
    variable folder
    variable vdd
    variable names
    variable rate
    global env
    set channel [open [file join $root model $name.sp] r]
    set text [read $channel]
    close $channel
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @VDD@ $vdd \
        @HOLD@ [dict get $names hold] @MID@ [dict get $names mid] @STAGE@ [dict get $names stage] @RATE@ $rate]
    set text [string map [concat $extra $map] $text]

    # Give every wrdata and print file its run folder by absolute path
    # A deck copied out of the run folder and run again by hand from the
    # project root would otherwise leave its waveforms there.
    set text [regsub -all -line {^(\s*wrdata\s+)([^/\s]\S*)} $text "\\1$folder/\\2"]
    set text [regsub -all -line {^(\s*print\s.*>\s*)([^/\s]\S*)\s*$} $text "\\1$folder/\\2"]
    if {$run eq ""} {
        set run $name
    }
    set deck [file join $folder $run.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    progress "simulating $run"
    set start [clock milliseconds]
    cd $folder
    if {[catch {exec ngspice -b $deck > [file join $folder $run.log] 2>@1} message]} {
        error "ngspice failed on $run: $message (see $run.log)"
    }
    set channel [open [file join $folder $run.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|singular matrix|Timestep too small).*$} $log line]} {
        error "ngspice reported a fault on $run: $line"
    }
    progress [format "%s took %.1f s" $run [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc characterise::waves {name} {
    variable folder
    return [measure::load [file join $folder $name]]
}

# Read one value printed by ngspice's print command
proc characterise::printed {file vector} {
    variable folder
    set channel [open [file join $folder $file] r]
    set text [read $channel]
    close $channel
    set pattern [format {%s\s*=\s*(\S+)} [string map {( \\( ) \\) . \\.} $vector]]
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        error "no value of $vector in $file"
    }
    return $value
}

# Find the hierarchical names of the core's inner nets
#
# The extracted core is flat, so its inner nets carry the block's prefix with
# an underscore; the schematic keeps the instance path.
proc characterise::inner_names {} {
    global env
    set channel [open $env(SIGNOFF_NETLIST) r]
    set text [read $channel]
    close $channel
    if {[regexp {\mxpeak_hold\M} $text]} {
        return {hold xpeak_hold mid xpeak_mid stage xcomp_stage2}
    }
    return {hold xpeak.hold mid xpeak.mid stage xcomp.stage2}
}

# Step the peak detector and its ladder as the model does, for fitting
#
# Starts at rest at level h0 with the target switched at time zero, and
# returns the time the hold node first crosses level.
proc characterise::hold_crossing {ladder h0 target tau_charge tau_bleed level} {
    lassign $ladder tau1 tau2 peak_ratio lp_ratio
    set step [expr {min($tau_charge, $tau_bleed, $tau1, $tau2) / 20.0}]
    set h $h0
    set m $h0
    set e $h0
    set rising [expr {$level > $h0}]
    for {set n 1} {$n < 100000} {incr n} {
        set slope [expr {max(0.0, $target - $h) / $tau_charge - $h / $tau_bleed - ($h - $m) / ($tau1 * $peak_ratio)}]
        set next [expr {$h + $slope * $step}]
        if {$rising ? $next >= $level : $next <= $level} {
            return [expr {($n - 1 + ($level - $h) / ($next - $h)) * $step}]
        }
        set m [expr {$m + $step * (($h - $m) / $tau1 - $lp_ratio * ($m - $e) / $tau2)}]
        set e [expr {$e + $step * ($m - $e) / $tau2}]
        set h $next
    }
    return Inf
}

# Find x in [low, high] where f(x) = goal, f rising with x, on a log scale
proc characterise::solve {command low high goal} {
    for {set n 0} {$n < 40} {incr n} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$command $middle] < $goal} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Targets that give the measured mean levels at equilibrium
proc characterise::equilibrium_target {level tau_charge tau_bleed} {
    return [expr {$level * ($tau_bleed + $tau_charge) / $tau_bleed}]
}

proc characterise::fall_time {ladder high low tau_charge tau_bleed} {
    set target [equilibrium_target $low $tau_charge $tau_bleed]
    return [hold_crossing $ladder $high $target $tau_charge $tau_bleed [expr {($high + $low) / 2}]]
}

proc characterise::rise_time {ladder high low tau_bleed tau_charge} {
    set target [equilibrium_target $high $tau_charge $tau_bleed]
    return [hold_crossing $ladder $low $target $tau_charge $tau_bleed [expr {($high + $low) / 2}]]
}

# Capacitance on each inner node of the peak detector, from the netlist
#
# Only the MIM units count: the ratios are what the model needs, and every
# unit scales alike with the corner. env's capacitor is Cin, which ends on the
# summing node. The schematic keeps each block's own net names inside its
# subcircuit, and the extracted core is flat.
proc characterise::ladder_caps {} {
    variable names
    global env
    set channel [open $env(SIGNOFF_NETLIST) r]
    set text [read $channel]
    close $channel
    set flat [list [dict get $names hold] hold [dict get $names mid] mid env env sum sum vss vss]
    set local {
        sawdem_peak {hold hold mid mid env env vss vss}
        sawdem_hpf {env env sum sum vss vss}
    }
    set plates {hold {vss} mid {vss} env {vss sum}}
    foreach key {hold mid env} {
        set area($key) 0.0
    }
    set map $flat
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            set map [expr {[dict exists $local $cell] ? [dict get $local $cell] : $flat}]
            continue
        }
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s} $line -> top bottom]} {
            continue
        }
        if {![regexp -nocase {\ml=([0-9.e+-]+)} $line -> length] || ![regexp -nocase {\mw=([0-9.e+-]+)} $line -> width]} {
            error "no size in the netlist line: $line"
        }
        if {![dict exists $map $top] || ![dict exists $map $bottom]} {
            continue
        }
        set top [dict get $map $top]
        set bottom [dict get $map $bottom]
        dict for {key others} $plates {
            if {$top eq $key && $bottom in $others || $bottom eq $key && $top in $others} {
                set area($key) [expr {$area($key) + $length * $width}]
            }
        }
    }
    foreach key {hold mid env} {
        if {$area($key) <= 0} {
            error "no MIM capacitor on $key in the netlist"
        }
    }
    return [list [expr {$area(hold) / $area(mid)}] [expr {$area(env) / $area(mid)}]]
}

# Least-squares rate of a ladder section, y' = (u - y)/tau - load
#
# load is the current drawn by the next section, as a rate; pass an empty
# list for the last section.
proc characterise::section_tau {time input output load from to} {
    set numerator 0.0
    set denominator 0.0
    if {$load eq ""} {
        set load [lrepeat [llength $time] 0.0]
    }
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
        u0 [lrange $input 0 end-1] u1 [lrange $input 1 end] \
        y0 [lrange $output 0 end-1] y1 [lrange $output 1 end] \
        l0 [lrange $load 0 end-1] l1 [lrange $load 1 end] {
        if {$t0 < $from || $t1 > $to} {
            continue
        }
        set drive [expr {0.5 * ($u0 + $u1 - $y0 - $y1)}]
        set change [expr {$y1 - $y0 + 0.5 * ($l0 + $l1) * ($t1 - $t0)}]
        set numerator [expr {$numerator + $change * $drive}]
        set denominator [expr {$denominator + $drive * $drive * ($t1 - $t0)}]
    }
    return [expr {$denominator / $numerator}]
}

# Pass samples through a one-pole low-pass that starts at the first sample
proc characterise::lowpass {time values tau} {
    set state [lindex $values 0]
    set result [list $state]
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
        v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set state [expr {$state + (0.5 * ($v0 + $v1) - $state) * (1.0 - exp(-($t1 - $t0) / $tau))}]
        lappend result $state
    }
    return $result
}

# Least-squares inverting high-pass behind a band, x' = -gain*eb' - x/tau
#
# eb is e through the amplifier's band. x is measured from its rest level.
# Returns the gain, tau and the rms error of the fitted response.
proc characterise::highpass_fit {time e x band from to} {
    set banded [lowpass $time $e $band]
    set see 0.0
    set sex 0.0
    set sxx 0.0
    set sed 0.0
    set sxd 0.0
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
        e0 [lrange $banded 0 end-1] e1 [lrange $banded 1 end] \
        x0 [lrange $x 0 end-1] x1 [lrange $x 1 end] {
        if {$t0 < $from || $t1 > $to} {
            continue
        }
        set de [expr {$e1 - $e0}]
        set decay [expr {-0.5 * ($x0 + $x1) * ($t1 - $t0)}]
        set dx [expr {$x1 - $x0}]
        set see [expr {$see + $de * $de}]
        set sex [expr {$sex + $de * $decay}]
        set sxx [expr {$sxx + $decay * $decay}]
        set sed [expr {$sed + $de * $dx}]
        set sxd [expr {$sxd + $decay * $dx}]
    }
    set determinant [expr {$see * $sxx - $sex * $sex}]
    if {$determinant == 0} {
        error "the high-pass fit has no step to work on"
    }
    set slope [expr {($sed * $sxx - $sxd * $sex) / $determinant}]
    set rate [expr {($see * $sxd - $sex * $sed) / $determinant}]
    if {$rate <= 0} {
        error "the high-pass fit gives no decay"
    }

    # Run the fitted response against the measured one
    set response [measure::value_at $time $x $from]
    set squares 0.0
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
        e0 [lrange $banded 0 end-1] e1 [lrange $banded 1 end] x1 [lrange $x 1 end] {
        if {$t0 < $from || $t1 > $to} {
            continue
        }
        set response [expr {($response + $slope * ($e1 - $e0)) * exp(-$rate * ($t1 - $t0))}]
        set squares [expr {$squares + ($response - $x1) ** 2 * ($t1 - $t0)}]
    }
    return [list [expr {-$slope}] [expr {1.0 / $rate}] [expr {sqrt($squares / ($to - $from))}]]
}

# Band that gives the closest high-pass fit, by golden-section search
#
# Returns the gain, tau and band time constant.
proc characterise::highpass_band {time e x from to} {
    set low [expr {log(2e-9)}]
    set high [expr {log(500e-9)}]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    for {set n 0} {$n < 30} {incr n} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        set error_left [lindex [highpass_fit $time $e $x [expr {exp($left)}] $from $to] 2]
        set error_right [lindex [highpass_fit $time $e $x [expr {exp($right)}] $from $to] 2]
        if {$error_left < $error_right} {
            set high $right
        } else {
            set low $left
        }
    }
    set band [expr {exp(($low + $high) / 2)}]
    lassign [highpass_fit $time $e $x $band $from $to] gain tau
    return [list $gain $tau $band]
}

# Envelope path: attenuators, peak detector, low-pass and high-pass
proc characterise::envelope {} {
    variable names
    simulate envelope
    set waves [waves envelope.txt]
    set time [measure::column $waves time]
    set a1 [measure::column $waves a1]
    set hold [measure::column $waves xcore.[dict get $names hold]]
    set mid [measure::column $waves xcore.[dict get $names mid]]
    set env [measure::column $waves xcore.env]
    set x [measure::difference $waves hp vref]
    set fall_step 3e-6
    set rise_step 5.5e-6

    # Carrier amplitude at a1, high and low
    set a_high [expr {([measure::extreme $time $a1 2.5e-6 $fall_step max] - [measure::extreme $time $a1 2.5e-6 $fall_step min]) / 2}]
    set a_low [expr {([measure::extreme $time $a1 5e-6 $rise_step max] - [measure::extreme $time $a1 5e-6 $rise_step min]) / 2}]

    # Ladder: capacitor ratios from the netlist, then each section's time
    lassign [ladder_caps] peak_ratio lp_ratio
    set stop [lindex $time end]
    set tau2 [section_tau $time $mid $env {} $fall_step $stop]
    set load [lmap m $mid e $env {expr {$lp_ratio * ($m - $e) / $tau2}}]
    set tau1 [section_tau $time $hold $mid $load $fall_step $stop]
    set ladder [list $tau1 $tau2 $peak_ratio $lp_ratio]
    dict set found lp1_ns [expr {$tau1 * 1e9}]
    dict set found lp2_ns [expr {$tau2 * 1e9}]
    dict set found peak_cap_ratio $peak_ratio
    dict set found lp_cap_ratio $lp_ratio

    # Hold levels, then the charge and bleed times that give the measured half-way times
    set high [measure::mean $time $hold 2.5e-6 $fall_step]
    set low [measure::mean $time $hold 5e-6 $rise_step]
    set level [expr {($high + $low) / 2}]
    set fall [expr {[measure::first_crossing $time $hold $level fall $fall_step] - $fall_step}]
    set rise [expr {[measure::first_crossing $time $hold $level rise $rise_step] - $rise_step}]
    set tau_charge 10e-9
    set tau_bleed 1e-6
    for {set n 0} {$n < 3} {incr n} {
        set tau_bleed [solve [list characterise::fall_time $ladder $high $low $tau_charge] 1e-8 1e-3 $fall]
        set tau_charge [solve [list characterise::rise_time $ladder $high $low $tau_bleed] 1e-11 1e-6 $rise]
    }
    set target_high [equilibrium_target $high $tau_charge $tau_bleed]
    set target_low [equilibrium_target $low $tau_charge $tau_bleed]
    set gain [expr {($target_high - $target_low) / ($a_high - $a_low)}]
    dict set found peak_gain $gain
    dict set found peak_offset_v [expr {$target_high - $gain * $a_high}]
    dict set found peak_charge_ns [expr {$tau_charge * 1e9}]
    dict set found peak_bleed_us [expr {$tau_bleed * 1e6}]
    dict set found ripple_mv [expr {[measure::ripple $time $hold 2.8e-6 $fall_step] * 1e3}]

    # High-pass gain, time constant and band over both steps, about hp's rest
    set rest [measure::mean $time $x [expr {$fall_step - 0.3e-6}] $fall_step]
    set x [lmap value $x {expr {$value - $rest}}]
    lassign [highpass_band $time $env $x $fall_step $stop] hp_gain hp_tau band
    dict set found hp_gain $hp_gain
    dict set found hp_us [expr {$hp_tau * 1e6}]
    dict set found hp_band_mhz [expr {1.0 / (2 * 3.141592653589793 * $band) / 1e6}]
    return $found
}

# High-pass amplifier: offset in reset and output limits
proc characterise::amplifier {} {
    variable vdd
    simulate amplifier
    set waves [waves amplifier.txt]
    set time [measure::column $waves time]
    set hp [measure::column $waves hp]
    set x [measure::difference $waves hp vref]
    set hold_end 2e-6
    set sweep 3e-6
    set stop [lindex $time end]
    dict set found hp_offset_mv [expr {[measure::mean $time $x 1.5e-6 $hold_end] * 1e3}]
    dict set found hp_headroom_v [expr {$vdd - [measure::extreme $time $hp $sweep $stop max]}]
    dict set found hp_floor_v [measure::extreme $time $hp $sweep $stop min]
    return $found
}

# Attenuator gain at the carrier, with the squarer and the core as its loads
proc characterise::attenuator {} {
    simulate attenuator {@FC@ 20e6}
    set a1 [printed attenuator.txt "mag(v(a1))"]
    set a2 [printed attenuator.txt "mag(v(a2))"]
    return [dict create atten_gain [expr {($a1 + $a2) / 2}]]
}

# Comparator thresholds with hysteresis
#
# They come from a slow transient ramp, because the sign-off's ngspice
# settings solve each DC point afresh and lose the latch's state.
proc characterise::thresholds {} {
    variable vdd
    simulate comparator_ramp
    set waves [waves ramp.txt]
    set time [measure::column $waves time]
    set input [measure::difference $waves vref hp]
    set data [measure::column $waves data]
    set middle [expr {$vdd / 2}]
    set rising [measure::value_at $time $input [measure::first_crossing $time $data $middle rise 0]]
    set falling [measure::value_at $time $input [measure::first_crossing $time $data $middle fall 0]]
    if {$rising <= $falling} {
        error "the rising threshold lies below the falling one"
    }
    dict set found hyst_mv [expr {($rising - $falling) * 1e3}]
    dict set found offset_mv [expr {($rising + $falling) / 2 * 1e3}]
    return $found
}

# DC sweep of vdrive from low to high in mV, on the grid of step from -25 mV
#
# Returns the sweep's start, stop and step, widened to whole steps and held
# within the coarse span, so every pass lands on the same points.
proc characterise::sweep_window {low high step} {
    set first [expr {max(0, int(floor(($low + 25.0) / $step + 1e-9)))}]
    set last [expr {min(int(round(50.0 / $step)), int(ceil(($high + 25.0) / $step - 1e-9)))}]
    if {$first >= $last} {
        error "no sweep between $low and $high mV"
    }
    return [format "%.1fm %.1fm %.1fm" [expr {-25.0 + $first * $step}] [expr {-25.0 + $last * $step}] $step]
}

# Comparator trim step and the search decision
proc characterise::trim_step {} {
    variable vdd
    variable names
    set middle [expr {$vdd / 2}]

    # Sweep coarsely without hysteresis at two codes, and step every code in hold
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        foreach bit {4 3 2 1 0} {
            lappend codes "alter vtrim$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend codes op "print v(data) v(xcore.[dict get $names stage]) v(hp) v(vref) > code$code.txt"
    }
    set span [sweep_window -25 25 1.0]
    simulate comparator_dc [list @SWEEP12@ $span @SWEEP20@ $span @PASS@ coarse @CODES@ [join $codes \n]] comparator_coarse

    # Sweep again in fine steps about each coarse trip point
    #
    # Each DC point is solved afresh, so the fine points give the figures
    # of a fine sweep over the whole span.
    set map {@PASS@ fine @CODES@ {}}
    foreach code {12 20} {
        set waves [waves coarse$code.txt]
        set rough [measure::first_crossing [measure::column $waves v-sweep] [measure::column $waves data] $middle fall -1]
        lappend map @SWEEP$code@ [sweep_window [expr {$rough * 1e3 - 1.0}] [expr {$rough * 1e3 + 1.0}] 0.1]
    }
    simulate comparator_dc $map comparator_fine
    foreach code {12 20} {
        set waves [waves fine$code.txt]
        set input [measure::difference $waves vref hp]
        set trip($code) [measure::first_crossing $input [measure::column $waves data] $middle fall -1]
    }
    set lsb [expr {($trip(12) - $trip(20)) / 8 * 1e3}]
    if {$lsb <= 0} {
        error "the trim DAC acts the wrong way"
    }
    dict set found lsb_mv $lsb

    # Search: first stage level against code, interpolated at mid-supply
    #
    # hp rests at vref plus the OTA's offset here, and the model adds that
    # offset itself, so the search threshold is referred to vref less hp.
    set stage xcore.[dict get $names stage]
    set previous [printed code0.txt "v($stage)"]
    for {set code 1} {$code < 32} {incr code} {
        set level [printed code$code.txt "v($stage)"]
        if {$previous < $middle && $level >= $middle} {
            set crossing [expr {$code - 1 + ($middle - $previous) / ($level - $previous)}]
            set input [expr {([printed code$code.txt v(vref)] - [printed code$code.txt v(hp)]) * 1e3}]
            dict set found search_offset_mv [expr {$input + ($crossing - 16) * $lsb}]
            dict set found search_gain [expr {($level - $previous) / $lsb}]
            break
        }
        set previous $level
    }
    if {![dict exists $found search_offset_mv]} {
        error "the search decision does not change within the trim range"
    }
    return $found
}

# Delay against overdrive as d0 + charge / overdrive^power
#
# Takes lists of overdrives in mV and delays in ns, and returns d0, charge
# and power. d0 is scanned below the shortest delay, and the rest is a
# straight line on log scales.
proc characterise::delay_fit {overdrives delays} {
    set best {}
    set shortest [tcl::mathfunc::min {*}$delays]
    if {$shortest <= 0} {
        error "a comparator delay is not positive"
    }
    set count [llength $overdrives]
    for {set n 0} {$n < 100} {incr n} {
        set d0 [expr {$shortest * $n / 100.0}]
        set xs [lmap overdrive $overdrives {expr {log($overdrive)}}]
        set ys [lmap delay $delays {expr {log($delay - $d0)}}]
        set mx [expr {[tcl::mathop::+ {*}$xs] / $count}]
        set my [expr {[tcl::mathop::+ {*}$ys] / $count}]
        set sxy 0.0
        set sxx 0.0
        foreach x $xs y $ys {
            set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
            set sxx [expr {$sxx + ($x - $mx) ** 2}]
        }
        set slope [expr {$sxy / $sxx}]
        set squares 0.0
        foreach x $xs y $ys {
            set squares [expr {$squares + ($y - $my - $slope * ($x - $mx)) ** 2}]
        }
        if {$best eq "" || $squares < [lindex $best 0]} {
            set best [list $squares $d0 [expr {exp($my - $slope * $mx)}] [expr {-$slope}]]
        }
    }
    lassign $best squares d0 charge power
    if {$power <= 0} {
        error "the comparator gets no faster with overdrive"
    }
    return [list $d0 $charge $power]
}

# Comparator delay against overdrive, from steps past each threshold
proc characterise::delay {thresholds} {
    variable vdd
    set hyst [expr {[dict get $thresholds hyst_mv] * 1e-3}]
    set offset [expr {[dict get $thresholds offset_mv] * 1e-3}]
    set rising [expr {$offset + $hyst / 2}]
    set falling [expr {$offset - $hyst / 2}]
    set overdrives {3e-3 12e-3 40e-3}
    set level [expr {$falling - 10e-3}]
    set points [list 0 $level]
    set time 1e-6
    set steps {}
    foreach overdrive $overdrives {
        foreach target [list [expr {$rising + $overdrive}] [expr {$falling - $overdrive}]] {
            lappend points $time $level [expr {$time + 1e-9}] $target
            lappend steps $time
            set level $target
            set time [expr {$time + 2e-6}]
        }
    }

    # Write the steps as hp less vref, which is their negative
    set points [lmap {when value} $points {list $when [expr {-$value}]}]
    simulate comparator_step [list @STEPS@ [concat {*}$points] @STOP@ $time]
    set waves [waves step.txt]
    set t [measure::column $waves time]
    set data [measure::column $waves data]
    set delays {}
    foreach {rise_step fall_step} $steps {
        set rise [expr {[measure::first_crossing $t $data [expr {$vdd / 2}] rise $rise_step] - $rise_step}]
        set fall [expr {[measure::first_crossing $t $data [expr {$vdd / 2}] fall $fall_step] - $fall_step}]
        lappend delays [expr {($rise + $fall) / 2 * 1e9}]
    }
    lassign [delay_fit [lmap overdrive $overdrives {expr {$overdrive * 1e3}}] $delays] d0 charge power
    dict set found comp_delay_ns $d0
    dict set found comp_charge_mvns $charge
    dict set found comp_power $power
    return $found
}

# Clock squarer: carrier level where edges start, and duty
proc characterise::clock_figures {} {
    variable vdd
    simulate clock_run
    set waves [waves clock_run.txt]
    set time [measure::column $waves time]
    set amp [measure::column $waves amp]
    set clk [measure::column $waves clk]
    set first [measure::first_crossing $time $clk [expr {$vdd / 2}] rise 2e-6]
    dict set found clock_min_v [measure::value_at $time $amp $first]
    dict set found clock_duty [expr {[measure::duty $time $clk [expr {$vdd / 2}] 5.5e-6 6e-6] / 100.0}]
    return $found
}

# Transistor edge run
proc characterise::edge_run {timing} {
    variable vdd
    set map {}
    foreach {key value} $timing {
        lappend map @[string toupper $key]@ [expr {$value * 1e-6}]
    }
    simulate edge_run $map
    set waves [waves edge_run.txt]
    set steps [measure::step_delays [measure::column $waves time] [measure::column $waves amp] \
        [measure::column $waves data] $vdd]
    return [dict create rise_ns [expr {[dict get $steps rise] * 1e9}] fall_ns [expr {[dict get $steps fall] * 1e9}]]
}

# Run the model binary and read its figures
proc characterise::model_run {parameters arguments} {
    variable model
    if {![file executable $model]} {
        error "the model is not built ($model): run make model"
    }
    set plusargs {}
    set given {}
    foreach {name value} [concat $parameters $arguments] {
        if {$name in $given} {
            error "model_run: $name given twice"
        }
        lappend given $name
        lappend plusargs +$name=$value
    }
    if {[catch {exec $model {*}$plusargs 2>@1} output]} {
        error "the model failed with [join $plusargs]: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc characterise::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the model printed no $name"
    }
    return [dict get $figures $name]
}

# Parameters with the offset left after trim set to value, in mV
#
# The search nulls its own threshold against hp's rest level, so moving the
# decode offset away from the search offset leaves that much after trim.
proc characterise::forced_offset {parameters value} {
    dict set parameters offset_mv [expr {[dict get $parameters search_offset_mv] + $value}]
    return $parameters
}

# Chip errors against one setting at a time, with the rest at the locked point
#
# Each sweep runs in both rate modes, with each mode's own parameters and
# data rate unless the rate itself is swept.
proc characterise::sweeps {modes} {
    variable folder
    set sweeps {
        depth_pct {5 7.5 10 12.5 15 20 25 30}
        carrier_mhz {20 25 30 35 40}
        input_v {1 1.5 2 3 4 5}
        rate_kbps {100 250 350 500}
        hysteresis_mv {4 8 12 16 20 24 28 32}
        offset_after_trim_mv {-6 -4 -3 -2 -1 0 1 2 3 4 6}
    }
    set channel [open [file join $folder sweeps.csv] w]
    puts $channel "rate_mode,sweep,value,chip_errors,chips"
    dict for {mode setting} $modes {
        lassign $setting parameters rate_bps
        dict for {sweep values} $sweeps {
            progress "sweeping $sweep, rate $mode"
            foreach value $values {
                set changed $parameters
                set arguments [dict create mode decode pattern prbs chips 64 seed 1 rate_bps $rate_bps]
                switch -- $sweep {
                    depth_pct {dict set arguments depth [expr {$value / 100.0}]}
                    carrier_mhz {dict set arguments fc_hz [expr {$value * 1e6}]}
                    input_v {dict set arguments vin_pk $value}
                    rate_kbps {dict set arguments rate_bps [expr {$value * 1e3}]}
                    hysteresis_mv {dict set changed hyst_mv $value}
                    offset_after_trim_mv {set changed [forced_offset $parameters $value]}
                }
                set figures [model_run $changed $arguments]
                puts $channel [join [list $mode $sweep $value [figure $figures chip_errors] [figure $figures chips]] ,]
            }
        }
    }
    close $channel
}

# Take the run folder, supply and inner net names of this run
proc characterise::setup {} {
    variable folder
    variable vdd
    variable names
    global env
    set folder [file normalize [measure::run_folder]]
    set vdd $env(SIGNOFF_VDD)
    cd $folder
    set names [inner_names]
}

# Characterise the blocks that set the model's edges
#
# The trim step, the search decision and the clock squarer act only during
# calibration, so an edge run with the trim at mid-code needs none of them.
proc characterise::edge_blocks {} {
    variable vdd
    set parameters [dict create vdd $vdd]
    set parameters [dict merge $parameters [attenuator] [envelope] [amplifier]]
    set thresholds [thresholds]
    return [dict merge $parameters $thresholds [delay $thresholds]]
}

# Run a script in the caller with the decks' rate input at value, then low again
proc characterise::at_rate {value script} {
    variable rate
    set rate $value
    try {
        return [uplevel 1 $script]
    } finally {
        set rate 0
    }
}

# Refit the envelope path with rate high
#
# Rate high shortens Rf and both low-pass sections and nothing else, so the
# other blocks keep their rate-low parameters.
proc characterise::rate_high {parameters} {
    return [dict merge $parameters [at_rate 1 envelope]]
}

# Compare the model's edge delays with a transistor edge run at a rate
#
# The figures' names carry suffix, so both rates report side by side.
proc characterise::edge_agreement {parameters rate_value suffix} {
    variable edge_timing
    set transistor [at_rate $rate_value [list edge_run $edge_timing]]
    set edge [model_edge $parameters]
    set errors {}
    foreach name {rise_ns fall_ns} {
        set measured [dict get $transistor $name]
        set modelled [figure $edge $name]
        measure::report transistor_$name$suffix $measured
        measure::report model_$name$suffix $modelled
        lappend errors [expr {abs($modelled - $measured) / $measured * 100}]
    }
    measure::report delay_error${suffix}_pct [tcl::mathfunc::max {*}$errors]
}

# Run the model's edge steps at the times of the transistor edge run
proc characterise::model_edge {parameters} {
    variable edge_timing
    set arguments {mode edge}
    foreach {deck model} {hold_end hold_us set_step set_us fall_step fall_us rise_step rise_us stop stop_us} {
        lappend arguments $model [dict get $edge_timing $deck]
    }
    return [model_run $parameters $arguments]
}

# Read the chips of a message from the file that sets them for the benches
proc characterise::message {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set name [file tail $path]
    if {![regexp {set chips = \(([^)]*)\)} $text -> chips]} {
        error "$name sets no chips"
    }
    set chips [regexp -all -inline {\S+} $chips]
    if {[llength $chips] == 0} {
        error "$name sets an empty chip list"
    }
    foreach chip $chips {
        if {$chip ni {0 1}} {
            error "$name holds a chip that is neither 0 nor 1: $chip"
        }
    }
    return $chips
}

# Model bench: every block, the transistor edge comparison and the decode rows
proc characterise::main {} {
    variable root
    global env
    setup

    # Characterise each block at this corner
    set parameters [dict merge [edge_blocks] [trim_step] [clock_figures]]
    dict for {name value} $parameters {
        measure::report $name $value
    }

    # Compare edge delays with the transistors
    edge_agreement $parameters 0 ""

    # Decode on the model
    set locked [model_run $parameters {mode decode pattern locked}]
    measure::report chip_errors [figure $locked chip_errors]
    measure::report cal_time_us [figure $locked cal_time_us]
    measure::report code [figure $locked code]
    set message [join [message [file join $root benches message_12.spice]] ""]
    foreach {name arguments} [list \
        chip_errors_12 [list pattern given chip_list $message] \
        chip_errors_zeros_12 {pattern prbs chips 12 seed 1} \
        chip_errors_64 {pattern prbs chips 64 seed 1} \
        chip_errors_depth10 {pattern prbs chips 64 seed 1 depth 0.1}] {
        measure::report $name [figure [model_run $parameters [concat {mode decode} $arguments]] chip_errors]
    }

    # Decode with the offset left after trim forced either way
    foreach {name value} {chip_errors_64_neg3 -3 chip_errors_64_pos3 3} {
        set forced [forced_offset $parameters $value]
        measure::report $name [figure [model_run $forced {mode decode pattern prbs chips 64 seed 1}] chip_errors]
    }

    # Refit with rate high and compare its edges with the transistors
    set fast [rate_high $parameters]
    dict for {name value} $fast {
        if {$value != [dict get $parameters $name]} {
            measure::report ${name}_500k $value
        }
    }
    edge_agreement $fast 1 _500k

    # Decode at 500 kb/s with rate high, and with the offset forced either way
    set arguments {mode decode pattern prbs chips 64 seed 1 rate_bps 500e3}
    measure::report chip_errors_500k [figure [model_run $fast $arguments] chip_errors]
    foreach {name value} {chip_errors_500k_neg3 -3 chip_errors_500k_pos3 3} {
        measure::report $name [figure [model_run [forced_offset $fast $value] $arguments] chip_errors]
    }
    measure::report chip_errors_12_500k [figure [model_run $fast \
        [list mode decode pattern given chip_list $message rate_bps 500e3]] chip_errors]

    # Sweep only when asked, outside sign-off
    if {[info exists env(SIGNOFF_SWEEPS)] && $env(SIGNOFF_SWEEPS)} {
        sweeps [dict create low [list $parameters 250e3] high [list $fast 500e3]]
    }
}

# Edge bench: the blocks that set the model's edges, then its edge run
proc characterise::edge_main {} {
    setup
    set parameters [edge_blocks]
    dict for {name value} $parameters {
        measure::report $name $value
    }
    set edge [model_edge $parameters]
    foreach name {rise_ns fall_ns delay_ns} {
        measure::report $name [figure $edge $name]
    }
}

# Run unless sourced by the tests
if {[file normalize [info script]] eq [file normalize $argv0]} {
    switch -- $argv {
        "" {measure::main characterise::main}
        edge {measure::main characterise::edge_main}
        default {
            puts stderr "characterise: give no argument for the model bench, or edge for its edge bench"
            exit 1
        }
    }
}
