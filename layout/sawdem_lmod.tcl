# sawdem load modulator layout

namespace eval sawdem_lmod {
    # device centres: cascode in its deep n-well, switch in the substrate
    variable upper_x 42.0
    variable lower_x 54.0
    variable vss_x 58.0
    variable vdd_y 32.5

    # strip offset of a two-finger device, from its drain to each source
    variable source 0.79
    # guard ring's side, from the device centre
    variable ring 1.46
}

# Paint one rectangle, in microns
proc sawdem_lmod::rect {layer x1 y1 x2 y2} {
    set box {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend box [format %.3fum [expr {round($value * 200.0) / 200.0}]]
    }
    box {*}$box
    paint $layer
}

# Paint a rectangle and label it as a port
proc sawdem_lmod::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Label an inner net for the benches to probe
proc sawdem_lmod::tag {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# Paint one contact with its pads, centred at x y
proc sawdem_lmod::via {kind x y} {
    set sizes {
        mcon {0.17 li 0.08 m1 0.06}
        via1 {0.26 m1 0.085 m2 0.085}
        via2 {0.28 m2 0.085 m3 0.085}
        via3 {0.32 m3 0.09 m4 0.09}
    }
    lassign [dict get $sizes $kind] size lower lower_margin upper upper_margin
    set half [expr {$size / 2.0}]
    foreach {layer margin} [list $lower $lower_margin $upper $upper_margin] {
        set reach [expr {$half + $margin}]
        rect $layer [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]
    }
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack contacts from one level to another (0 li, 1 m1, 2 m2, 3 m3, 4 m4)
proc sawdem_lmod::stack {x y from to} {
    set kinds {mcon via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds $level] $x $y
    }
}

# Place a kit device centred at x y, flipped left to right if asked
proc sawdem_lmod::device {name kind x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    select cell $name
    if {$flip} {
        sideways
    }
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

# Two-finger switch device, 50 um fingers, its gates joined at both ends
proc sawdem_lmod::switch {name x} {
    device $name nfet_g5v0d10v5 $x 0 0 w 50 l 0.5 nf 2 guard 1
    foreach sign {1 -1} {
        rect m1 [expr {$x - 0.625}] [expr {$sign * 25.16}] [expr {$x + 0.625}] [expr {$sign * 25.39}]
    }
}

# Detuning units: CA on the left with the pad, CB on the right with sw
proc sawdem_lmod::capacitors {} {
    foreach {name x y flip} {ca1 -17.5 15.0 1 ca2 -17.5 -15.0 1 cb1 17.5 15.0 0 cb2 17.5 -15.0 0} {
        device $name cap_mim_m3_1 $x $y $flip w 30 l 26.7
    }

    # Top plates joined across the middle as mid
    rect m4 -10.0 -2.5 10.0 2.5
    tag mid m4 0.0 0.0

    # Bottom plates joined on the outer edges: the pad on the left, sw on the right
    rect m4 -35.5 -28.5 -32.93 28.5
    rect m4 32.93 -28.5 35.5 28.5
    tag sw m4 34.2 20.0
}

# Draw everything and write the layout into the current folder
proc sawdem_lmod::main {} {
    variable upper_x
    variable lower_x
    variable vss_x
    variable vdd_y
    variable source
    variable ring
    load sawdem_lmod

    capacitors
    switch mu $upper_x
    switch ml $lower_x

    # Deep n-well under the cascode, its ring on vdd and its p-well on lo
    box [expr {$upper_x - 4.5}]um -29.5um [expr {$upper_x + 4.5}]um 29.5um
    sky130::mvdeep_nwell_draw
    rect pwell [expr {$upper_x - 3.47}] -28.47 [expr {$upper_x + 3.47}] 28.47

    # sw from the bottom plates to the cascode's drain
    foreach y {15.0 0.0 -15.0} {
        stack 34.5 $y 2 4
        rect m2 34.3 [expr {$y - 0.2}] [expr {$upper_x + 0.2}] [expr {$y + 0.2}]
        via via1 $upper_x $y
    }

    # lo from the cascode's sources and p-well to the switch's drain
    foreach y {20.0 5.0 -5.0 -20.0} {
        rect m2 [expr {$upper_x - $source - 0.2}] [expr {$y - 0.2}] [expr {$lower_x + 0.2}] [expr {$y + 0.2}]
        via via1 [expr {$upper_x - $source}] $y
        via via1 [expr {$upper_x + $source}] $y
        stack [expr {$upper_x + $ring}] $y 0 2
        via via1 $lower_x $y
    }
    tag lo m2 [expr {$lower_x - 3.0}] 20.0

    # vss from the switch's sources and guard ring to the vss column
    foreach y {15.0 0.0 -15.0} {
        rect m2 [expr {$lower_x - $source - 0.2}] [expr {$y - 0.2}] [expr {$vss_x + 0.2}] [expr {$y + 0.2}]
        via via1 [expr {$lower_x - $source}] $y
        via via1 [expr {$lower_x + $source}] $y
        stack [expr {$lower_x + $ring}] $y 0 2
        via via2 $vss_x $y
    }
    rect m3 [expr {$vss_x - 0.3}] -33.0 [expr {$vss_x + 0.3}] 15.3

    # Cascode gates and the deep n-well ring up to the vdd rail
    rect m1 [expr {$upper_x - 0.3}] 25.16 [expr {$upper_x + 0.3}] $vdd_y
    via mcon $upper_x 29.53
    rect m1 [expr {$upper_x - 5.0}] [expr {$vdd_y - 0.5}] [expr {$vss_x + 1.0}] [expr {$vdd_y + 0.5}]

    # Switch gates down to tx
    rect m1 [expr {$lower_x - 0.3}] -33.0 [expr {$lower_x + 0.3}] -25.16
    via via1 $lower_x -32.5

    # Ports
    pin pad m4 -35.5 -1.0 -34.5 1.0
    pin tx m2 [expr {$lower_x - 0.3}] -33.0 [expr {$lower_x + 0.3}] -32.2
    pin vss m3 [expr {$vss_x - 0.3}] -33.0 [expr {$vss_x + 0.3}] -32.0
    pin vdd m1 $vss_x [expr {$vdd_y - 0.5}] [expr {$vss_x + 1.0}] [expr {$vdd_y + 0.5}]

    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    puts [format "sawdem_lmod: drawn %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    writeall force

    # Write the stream from the top cell only: a second write in one session loses RPM
    gds write sawdem_lmod.gds
}

if {[catch sawdem_lmod::main message]} {
    puts stderr "sawdem_lmod: $::errorInfo"
    quit -noprompt
}
quit -noprompt
