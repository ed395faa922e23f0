# sawdem reference layout

namespace eval sawdem_ref {
    variable units {}
    variable points {}
    variable channels {}
}

# Snap a coordinate to the 5 nm grid
proc sawdem_ref::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle, in microns
proc sawdem_ref::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Paint a rectangle and label it, as a port if asked
proc sawdem_ref::label_on {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make
    }
}

# Paint one contact cut with its pads, centred at x y
proc sawdem_ref::cut {kind x y} {
    set sizes {
        mcon {0.17 li 0.04 m1 0.06}
        via1 {0.26 m1 0.05 m2 0.05}
        via2 {0.28 m2 0.06 m3 0.06}
        via3 {0.32 m3 0.09 m4 0.09}
    }
    lassign [dict get $sizes $kind] size lower lower_pad upper upper_pad
    set half [expr {$size / 2.0}]
    foreach {layer pad} [list $lower $lower_pad $upper $upper_pad] {
        set reach [expr {$half + $pad}]
        rect $layer [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]
    }
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Generate a kit device once for each set of parameters and measure it
proc sawdem_ref::unit {kind args} {
    variable units
    set key [list $kind {*}$args]
    if {[dict exists $units $key]} {
        return [dict get $units $key]
    }

    # Generate away from the layout and keep only the definition
    set before [cellname list children sawdem_ref]
    box -500um -500um -500um -500um
    set probe probe[dict size $units]
    magic::gencell sky130::sky130_fd_pr__$kind $probe {*}$args
    set def ""
    foreach child [cellname list children sawdem_ref] {
        if {$child ni $before} {
            set def $child
        }
    }
    select cell $probe
    delete

    # Measure the channel and the gate contact of a transistor
    set geometry [dict create def $def cx 0.0 cy 0.0 gate 0.0]
    set channels {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8_lvt pmoslvt}
    if {[dict exists $channels $kind]} {
        set channel [dict get $channels $kind]
        load $def
        select top cell
        select clear
        select area $channel
        lassign [select bbox] x1 y1 x2 y2
        select clear
        select area polycont
        lassign [select bbox] - g1 - g2
        select clear
        load sawdem_ref
        set cy [expr {($y1 + $y2) * 0.0025}]
        dict set geometry cx [expr {($x1 + $x2) * 0.0025}]
        dict set geometry cy $cy
        dict set geometry gate [expr {($g1 + $g2) * 0.0025 - $cy}]
    }
    dict set units $key $geometry
    return $geometry
}

# Place a generated device with its channel, or its origin, at x y
proc sawdem_ref::place {geometry x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell [dict get $geometry def] child [snap [dict get $geometry cx]]um \
        [snap [dict get $geometry cy]]um
}

# Note a terminal at x that a first-metal stub joins to its track in a channel
proc sawdem_ref::reach {channel net x y} {
    variable points
    variable channels
    set track [dict get $channels $channel $net]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $track)}] [expr {$x + 0.115}] [expr {max($y, $track)}]
    cut via1 $x $track
    dict lappend points $channel/$net $x
}

# Open a channel of second-metal tracks, one for each net, upwards from y
proc sawdem_ref::channel {name nets y} {
    variable channels
    foreach net $nets {
        dict set channels $name $net $y
        set y [expr {$y + 0.5}]
    }
    return [expr {$y - 0.5}]
}

# Draw every track from its first point to its last
proc sawdem_ref::tracks {} {
    variable points
    variable channels
    dict for {name nets} $channels {
        dict for {net y} $nets {
            if {![dict exists $points $name/$net]} {
                error "sawdem_ref: track $net in $name has no terminal"
            }
            set xs [lsort -real [dict get $points $name/$net]]
            if {[llength $xs] < 2} {
                error "sawdem_ref: track $net in $name has one terminal"
            }
            rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.13}] \
                [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.13}]
        }
    }
}

# Run a third-metal column at x through the net's tracks in the channels named
proc sawdem_ref::column {net x channels_crossed {bottom ""}} {
    variable points
    variable channels
    set ys {}
    foreach name $channels_crossed {
        set y [dict get $channels $name $net]
        cut via2 $x $y
        dict lappend points $name/$net $x
        lappend ys $y
    }
    if {$bottom ne ""} {
        lappend ys $bottom
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Draw one side of a tap ring
proc sawdem_ref::strip {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect ${diffusion}cont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}

# Draw a tap ring 0.5 um wide; an n ring sits in its own n-well
proc sawdem_ref::ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    }
    strip $kind $x1 $y1 $x2 [expr {$y1 + 0.5}]
    strip $kind $x1 [expr {$y2 - 0.5}] $x2 $y2
    strip $kind $x1 $y1 [expr {$x1 + 0.5}] $y2
    strip $kind [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# Width of a row of devices: {model w l left gate right}, {dummy model w l} or {gap um}
proc sawdem_ref::span {devices} {
    set width 0.0
    foreach entry $devices {
        switch [lindex $entry 0] {
            gap {set width [expr {$width + [lindex $entry 1]}]}
            dummy {set width [expr {$width + [lindex $entry 3] + 1.28}]}
            default {set width [expr {$width + [lindex $entry 2] + 1.28}]}
        }
    }
    return [expr {$width - 0.7}]
}

# Place a row with its diffusions from y up, sources and drains down to the low
# channel and gates up to the gate channel; dummies are tied whole to the rail
proc sawdem_ref::row {devices x y rail} {
    set kinds {n nfet_01v8 nl nfet_01v8_lvt pl pfet_01v8_lvt}
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        set dummy [expr {[lindex $entry 0] eq "dummy"}]
        if {$dummy} {
            lassign $entry - model w l
        } else {
            lassign $entry model w l left gate right
        }
        set geometry [unit [dict get $kinds $model] w $w l $l nf 1 guard 0 topc 1 botc 0]
        set cx [expr {$x + $l / 2.0 + 0.29}]
        set cy [expr {$y + $w / 2.0}]
        place $geometry $cx $cy
        set source [expr {$cx - $l / 2.0 - 0.145}]
        set drain [expr {$cx + $l / 2.0 + 0.145}]
        set gate_y [expr {$cy + [dict get $geometry gate]}]
        if {$dummy} {
            rect m1 [expr {$source - 0.115}] $y [expr {$drain + 0.115}] [expr {$gate_y + 0.115}]
            reach low $rail $source [expr {$y + 0.1}]
        } else {
            reach low $left $source [expr {$y + 0.1}]
            reach low $right $drain [expr {$y + 0.1}]
            reach gates $gate $cx $gate_y
        }
        set x [expr {$x + $l + 1.28}]
    }
}

# Draw the divider: 16 unit resistors between two dummies, R1's halves at the ends
# and R2 in the middle; every terminal, and the link between R1's halves, is at the bottom
proc sawdem_ref::draw_divider {x y} {
    set unit_l 25
    set count 18
    set pitch 0.83
    place [unit res_high_po_0p35 w 0.35 l $unit_l nx $count] $x $y
    set bottom [expr {$y - $unit_l / 2.0 - 1.0}]
    set top [expr {$y + $unit_l / 2.0 + 1.0}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}]
    }

    # Links between neighbours
    foreach {first second end} {1 2 top 2 3 bottom 3 4 top 5 6 top 6 7 bottom 7 8 top
                                 8 9 bottom 9 10 top 10 11 bottom 11 12 top
                                 13 14 top 14 15 bottom 15 16 top} {
        set y_end [expr {$end eq "top" ? $top : $bottom}]
        rect m1 [expr {[lindex $xs $first] - 0.125}] [expr {$y_end - 0.98}] \
            [expr {[lindex $xs $second] + 0.125}] [expr {$y_end + 0.98}]
    }

    # Terminals: R1 from vdd to its middle and on to tap, R2 from tap to vss
    foreach {index net} {1 vdd 4 r1_middle 13 r1_middle 16 tap 5 tap 12 vss} {
        reach low $net [lindex $xs $index] $bottom
    }

    # Dummies: both ends to the guard ring
    set ring_left [expr {[lindex $xs 0] - 0.74}]
    set ring_right [expr {[lindex $xs end] + 0.74}]
    foreach y_end [list $bottom $top] {
        foreach {ring body} [list $ring_left [lindex $xs 0] $ring_right [lindex $xs end]] {
            cut mcon $ring $y_end
            rect m1 [expr {min($ring, $body) - 0.145}] [expr {$y_end - 0.5}] \
                [expr {max($ring, $body) + 0.145}] [expr {$y_end + 0.5}]
        }
    }
    reach low vss $ring_left $bottom
}

# Draw R3 as two 15 um units linked at the top, both ends at the bottom
proc sawdem_ref::draw_output_resistor {x y} {
    set unit_l 15
    place [unit res_high_po_0p35 w 0.35 l $unit_l nx 2] $x $y
    set bottom [expr {$y - $unit_l / 2.0 - 1.0}]
    set top [expr {$y + $unit_l / 2.0 + 1.0}]
    set left [expr {$x - 0.415}]
    set right [expr {$x + 0.415}]
    rect m1 [expr {$left - 0.125}] [expr {$top - 0.98}] [expr {$right + 0.125}] [expr {$top + 0.98}]
    reach low vbias $left $bottom
    reach low vref $right $bottom
    cut mcon [expr {$left - 0.74}] $bottom
    reach low vss [expr {$left - 0.74}] $bottom
}

# Draw the cell
proc sawdem_ref::draw {} {
    variable channels
    load sawdem_ref

    # Decoupling units on one vss sheet: tap, vbias, vref from left to right
    set cap [unit cap_mim_m3_1 w 30 l 30 bconnect 0]
    foreach index {0 1 2} {
        place $cap [expr {15.93 + $index * 33.86}] 15.2
    }
    set right [expr {15.93 + 2 * 33.86 + 15.93}]
    rect m3 -2.5 0 $right 30.4

    # Channels: sources, drains and resistor ends below, gates above
    set low_nets {vss vdd ibias vbias vref tap fold tail r1_middle}
    set low_top [channel low $low_nets 34.5]
    set device_y [expr {$low_top + 1.0}]
    set gate_y [expr {$device_y + 5.0 + 0.5 + 1.0}]
    set gate_top [channel gates {tap vref ibias fold} $gate_y]
    set ring_bottom 33.0
    set ring_top [expr {$gate_top + 1.43}]

    # Divider and R3 left of the OTA, their guard rings clear of the low channel
    set resistor_y [expr {$low_top + 0.8 + 15.23}]
    draw_divider 8.9 $resistor_y
    draw_output_resistor 19.5 [expr {$low_top + 0.8 + 10.23}]

    # OTA: input pair ABBA between dummies, bias diode between the tails
    set pair {nl 5 1}
    set bias {n 4 2}
    set row_n [list [list dummy {*}$pair] [list {*}$pair tail tap fold] [list {*}$pair tail vref vref] \
        [list {*}$pair tail vref vref] [list {*}$pair tail tap fold] [list dummy {*}$pair] {gap 1.3} \
        [list dummy {*}$bias] [list {*}$bias vss ibias tail] [list {*}$bias vss ibias ibias] \
        [list {*}$bias vss ibias tail] [list dummy {*}$bias]]

    # Loads side by side between dummies
    set load {pl 4 2}
    set row_p [list [list dummy {*}$load] [list {*}$load vdd fold fold] [list {*}$load vdd fold vref] \
        [list dummy {*}$load]]

    set n1 28.0
    set n2 [expr {$n1 + [span $row_n] + 3.0}]
    set p1 [expr {$n2 + 1.5}]
    set p2 [expr {$p1 + [span $row_p] + 3.0}]
    foreach {kind devices x1 x2 rail} [list p $row_n $n1 $n2 vss n $row_p $p1 $p2 vdd] {
        ring $kind $x1 $ring_bottom $x2 $ring_top
        row $devices [expr {($x1 + $x2 - [span $devices]) / 2.0}] $device_y $rail
        foreach x [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]] {
            cut via1 $x [dict get $channels low $rail]
            dict lappend sawdem_ref::points low/$rail $x
        }
    }

    # Top plates up on fourth metal, then down to a column over their own unit
    # The via stays 2 um above the units, outside the 1.34 um of capm.11.
    foreach {net x crossed} {tap 23.0 {low gates} vbias 40.0 low vref 70.0 {low gates}} {
        rect m4 [expr {$x - 0.5}] 29.5 [expr {$x + 0.5}] 32.9
        cut via3 $x 32.5
        column $net $x $crossed 32.5
    }
    column ibias 24.6 {low gates}
    column fold 26.2 {low gates}

    # Sheet up to the vss track
    rect m3 -2.5 0 -1.5 [expr {[dict get $channels low vss] + 0.2}]
    cut via2 -2.0 [dict get $channels low vss]

    # Ports at the left end of their tracks, inner nets labelled
    foreach net {vss vdd ibias vbias vref} {
        dict lappend sawdem_ref::points low/$net -2.8
    }
    tracks
    foreach net {vss vdd ibias vbias vref} {
        set y [dict get $channels low $net]
        label_on $net m2 -3.0 [expr {$y - 0.13}] -2.4 [expr {$y + 0.13}] 1
    }
    foreach net {tap fold tail} {
        set y [dict get $channels low $net]
        set x [lindex [lsort -real [dict get $sawdem_ref::points low/$net]] 0]
        label_on $net m2 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    }
}

# Draw everything and write the layout into the current folder
proc sawdem_ref::main {} {
    draw
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    puts [format "sawdem_ref: drawn %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    writeall force

    # Write the stream once from the top cell: a second write in one session loses RPM
    gds write sawdem_ref.gds
}

if {[catch sawdem_ref::main message]} {
    puts stderr "sawdem_ref: $::errorInfo"
    quit -noprompt
}
quit -noprompt
