# sawdem clock squarer layout

namespace eval sawdem_clksq {
    # diffusion rows, measured from the vss rail on the centre line
    variable nrow 6.3
    variable prow 10.5
    variable gates 8.2
    variable rail 16.8

    # channel tracks, below the n row and above the p row
    variable ntracks {n1 1.2 sn 1.8 n2 2.4 n3 3.0 clk 3.6 vdd 4.2}
    variable ptracks {n1 12.6 sp 13.2 n2 13.8 n3 14.4 clk 15.0 vss 15.6}

    # resistor fingers: 50 of 11 um at W 0.35 make RF and RD
    variable fingers 50
    variable finger_l 11
}

# Paint one rectangle, in microns
proc sawdem_clksq::rect {layer x1 y1 x2 y2} {
    set box {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend box [format %.3fum [expr {round($value * 200.0) / 200.0}]]
    }
    box {*}$box
    paint $layer
}

# Paint a rectangle and label it as a port
proc sawdem_clksq::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Paint one contact with its pads, centred at x y
proc sawdem_clksq::via {kind x y} {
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

# Stack contacts from one metal to another (1 m1 to 4 m4)
proc sawdem_clksq::stack {x y from to} {
    foreach level {1 2 3} kind {via1 via2 via3} {
        if {$level >= $from && $level < $to} {
            via $kind $x $y
        }
    }
}

# Place a kit cell centred at x y and return its bounds in microns
proc sawdem_clksq::place {name kind x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) * 0.0025}]
    set dy [expr {$y - ($y1 + $y2) * 0.0025}]
    move to [expr {$x1 * 0.005 + $dx}]um [expr {$y1 * 0.005 + $dy}]um
    select cell $name
    set bounds [lmap value [box values] {expr {$value * 0.005}}]
    select clear
    return $bounds
}

# Vertical first metal from y1 to y2
proc sawdem_clksq::wire {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Horizontal track on a layer from x1 to x2, padded past both ends
proc sawdem_clksq::track {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.15}]
}

# Vertical third-metal column from y1 to y2
proc sawdem_clksq::column {x y1 y2} {
    rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.25}]
}

# Draw one MOSFET with its diffusion centred at x y and its gate contact toward
# gate_side (+1 up, -1 down); left and right name the bars' nets: a supply
# ties its bar to the guard ring, another net drops to its channel track.
# Returns the bounds.
proc sawdem_clksq::mos {name kind w l x y gate_side left right tracks side} {
    if {$gate_side > 0} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set offset [expr {[string match n* $kind] ? 0.155 : 0.18}]
    set gap [expr {[string match n* $kind] ? 0.16 : 0.205}]
    set bounds [place $name $kind $x [expr {$y + $gate_side * $offset}] \
        w $w l $l nf 1 guard 1 {*}$contacts]
    lassign $bounds x1 y1 x2 y2
    set ring_left [expr {$x1 + 0.265}]
    set ring_near [expr {$gate_side > 0 ? $y1 + 0.265 : $y2 - 0.265}]
    set supply [expr {[string match n* $kind] ? "vss" : "vdd"}]

    # Bars out away from the gate, to the ring or down to their tracks
    set bar_end [expr {$y - $gate_side * $w / 2.0}]
    foreach net [list $left $right] sign {-1 1} {
        set bar_x [expr {$x + $sign * ($l / 2.0 + 0.145)}]
        if {$net eq $supply} {
            wire $bar_x $bar_end $ring_near
            via mcon $bar_x $ring_near
        } else {
            set track_y [expr {$side * [dict get $tracks $net]}]
            wire $bar_x $bar_end $track_y
            via via1 $bar_x $track_y
        }
    }

    # Tie the ring's left side to its rail
    set rail_y [expr {$supply eq "vss" ? 0.0 : $side * $::sawdem_clksq::rail}]
    set tie_y [expr {$ring_near + $gate_side * 0.5}]
    via mcon $ring_left $tie_y
    wire $ring_left $tie_y $rail_y

    # Gate into the gate channel
    set pad [expr {$y + $gate_side * ($w / 2.0 + $gap + 0.115)}]
    wire $x $pad [expr {$side * $::sawdem_clksq::gates}]
    return $bounds
}

# Kit resistor in snake form, centred at x y, with both ends toward the centre
# line; the lower side's copy is flipped. Returns the x of the two ends.
proc sawdem_clksq::resistor {name x y side} {
    variable fingers
    variable finger_l
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name \
        w 0.35 l $finger_l nx $fingers snake 1
    select cell $name
    if {$side < 0} {
        upsidedown
    }
    lassign [box values] x1 y1 x2 y2
    set half_width [expr {($x2 - $x1) * 0.0025 - 0.265}]
    set half_height [expr {($y2 - $y1) * 0.0025 - 0.265}]
    move to [expr {$x - $half_width - 0.265}]um [expr {$y - $half_height - 0.265}]um
    select clear

    # First metal over each end contact
    set near [expr {$y - $side * $half_height}]
    set ends [list [expr {$x - $half_width + 0.74}] [expr {$x + $half_width - 0.74}]]
    foreach end $ends {
        rect m1 [expr {$end - 0.145}] [expr {$near + $side * 0.645}] \
            [expr {$end + 0.145}] [expr {$near + $side * 2.645}]
        foreach offset {1.0 1.645 2.3} {
            via mcon $end [expr {$near + $side * $offset}]
        }
    }

    # Tie the ring's near side to the vss rail
    for {set tap [expr {$x - $half_width + 1.5}]} {$tap < $x + $half_width - 1.0} \
        {set tap [expr {$tap + 4.0}]} {
        via mcon $tap $near
    }
    return $ends
}

# MIM unit with its lower left corner at x y; returns the bottom plate's free edge
proc sawdem_clksq::capacitor {name x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 16 l 16
    select cell $name
    lassign [box values] x1 y1
    move to [expr {$x1 * 0.005 + $x}]um [expr {$y1 * 0.005 + $y}]um
    select clear
    return [expr {$x + 17.1}]
}

# One half: coupling capacitor, bias resistor and first inverter, mirrored by side
proc sawdem_clksq::half {side port inverter} {
    variable nrow
    variable prow
    variable gates
    variable ntracks
    variable ptracks

    # Capacitor, top plate out to the port on the left edge
    set bottom [expr {$side > 0 ? 1.0 : -17.4}]
    set plate_x [capacitor c$port 0 $bottom]
    rect m4 -3.0 [expr {$side * 1.0}] 1.0 [expr {$side * 2.4}]

    # Resistor right of the capacitor, its first end joined to the bottom plate
    lassign [resistor r$port 40.975 [expr {$side * 6.4}] $side] first last
    set link [expr {$side * 2.5}]
    stack $first $link 1 3
    rect m3 [expr {$plate_x - 0.3}] [expr {$link - 0.25}] [expr {$first + 0.25}] [expr {$link + 0.25}]

    # Port track under the capacitor and the resistor, on both sides alike
    # The input's track ends short of its resistor, so a1 and a2 carry the same wiring.
    track m2 [expr {$side * 1.6}] -2.0 60.6
    stack -2.0 [expr {$side * 1.6}] 2 4

    # Gate route from the bottom plate across the resistor
    via via2 $plate_x [expr {$side * $gates}]
    track m2 [expr {$side * $gates}] $plate_x 66.0

    # First inverter
    lassign $inverter n_name p_name n_drain p_drain
    mos $n_name nfet_01v8 0.7 1 66.0 [expr {$side * $nrow}] $side vss $n_drain $ntracks $side
    mos $p_name pfet_01v8_lvt 1.35 1 66.0 [expr {$side * $prow}] [expr {-$side}] vdd $p_drain $ptracks $side
    return $last
}

# Schmitt stage and output buffer, columns right of the first inverter
proc sawdem_clksq::chain {} {
    variable nrow
    variable prow
    variable gates
    variable ntracks
    variable ptracks
    variable rail

    set columns {
        1 {MN2 nfet_01v8 0.5 0.5 vss sn} {MP2 pfet_01v8_lvt 1.25 1 vdd sp}
        2 {MN3 nfet_01v8 0.5 0.5 sn n2} {MP3 pfet_01v8_lvt 1.25 1 sp n2}
        3 {MN4 nfet_01v8 0.42 0.5 sn vdd} {MP4 pfet_01v8_lvt 1 1 sp vss}
        4 {MN5 nfet_01v8 0.42 0.15 vss n3} {MP5 pfet_01v8 0.84 0.15 vdd n3}
        5 {MN6 nfet_01v8 0.65 0.15 vss clk} {MP6 pfet_01v8 1.3 0.15 vdd clk}
    }
    set p_bounds {}
    foreach {index n p} $columns {
        set x [expr {66.0 + 4.0 * $index}]
        lassign $n name kind w l left right
        mos $name $kind $w $l $x $nrow 1 $left $right $ntracks 1
        lassign $p name kind w l left right
        lappend p_bounds [mos $name $kind $w $l $x $prow -1 $left $right $ptracks 1]
    }

    # One n-well over the p row
    set x2 [lindex $p_bounds end 2]
    set low [tcl::mathfunc::min {*}[lmap b $p_bounds {lindex $b 1}]]
    set high [tcl::mathfunc::max {*}[lmap b $p_bounds {lindex $b 3}]]
    rect nwell 63.5 $low $x2 $high

    # Channel tracks: each net from its first to its last contact
    set bar {{x l side} {expr {66.0 + 4.0 * $x + $side * ($l / 2.0 + 0.145)}}}
    set n1 68.0
    set n2 76.0
    set n3 84.0
    set clk 88.0
    set vss_x 79.5
    set vdd_x 80.5
    track m2 1.2 [apply $bar 0 1 1] $n1
    track m2 12.6 [apply $bar 0 1 1] $n1
    track m2 1.8 [apply $bar 1 0.5 1] [apply $bar 3 0.5 -1]
    track m2 13.2 [apply $bar 1 1 1] [apply $bar 3 1 -1]
    track m2 2.4 [apply $bar 2 0.5 1] $n2
    track m2 13.8 [apply $bar 2 1 1] $n2
    track m2 3.0 [apply $bar 4 0.15 1] $n3
    track m2 14.4 [apply $bar 4 0.15 1] $n3
    track m2 3.6 [apply $bar 5 0.15 1] $clk
    track m2 15.0 [apply $bar 5 0.15 1] $clk
    track m2 4.2 [apply $bar 3 0.5 1] $vdd_x
    track m2 15.6 [apply $bar 3 1 1] $vss_x

    # Gate channel: n1 to the Schmitt inputs, n2 to its feedback and the buffer, n3 to the last
    track m2 $gates $n1 74.0
    track m2 $gates $n2 82.0
    track m2 $gates $n3 86.0
    foreach x {70.0 74.0 78.0 82.0 86.0} {
        via via1 $x $gates
    }

    # Columns joining the tracks and the gate channel
    foreach {x ys} [list $n1 {1.2 8.2 12.6} $n2 {2.4 8.2 13.8} $n3 {3.0 8.2 14.4} $clk {3.6 15.0}] {
        column $x [lindex $ys 0] [lindex $ys end]
        foreach y $ys {
            via via2 $x $y
        }
    }
    column $vdd_x 4.2 $rail
    via via2 $vdd_x 4.2
    stack $vdd_x $rail 1 3
    column $vss_x 0.0 15.6
    via via2 $vss_x 15.6
    stack $vss_x 0.0 1 3
    return [list $n1 $clk]
}

# Draw everything and write the layout into the current folder
proc sawdem_clksq::main {} {
    variable gates
    variable rail
    load sawdem_clksq

    # Input half and its dummy on the other side of the vss rail
    set in_end [half 1 in {MN1 MP1 n1 n1}]
    set dummy_end [half -1 dummy {MN7 MP7 vss vdd}]
    via via1 66.0 $gates
    via via1 66.0 -$gates

    # The dummy's resistor end onto its port track
    via via1 $dummy_end -1.6
    track m2 -1.6 60.6 $dummy_end

    # The input's resistor end to n1
    lassign [chain] n1_x clk_x
    via via1 $in_end 1.2
    track m2 1.2 $in_end $n1_x

    # Rails, the two vdd rails joined on the right
    rect m1 19.5 -0.5 91.0 0.5
    rect m1 63.5 [expr {$rail - 0.5}] 91.0 [expr {$rail + 0.5}]
    rect m1 63.5 [expr {-$rail - 0.5}] 91.0 [expr {-$rail + 0.5}]
    column 90.0 -$rail $rail
    stack 90.0 $rail 1 3
    stack 90.0 -$rail 1 3

    # Ports
    pin in m4 -3.0 1.0 -2.0 2.4
    pin dummy m4 -3.0 -2.4 -2.0 -1.0
    pin clk m3 [expr {$clk_x - 0.15}] 3.35 [expr {$clk_x + 0.15}] 15.25
    pin vss m1 90.0 -0.5 91.0 0.5
    pin vdd m1 90.5 [expr {$rail - 0.5}] 91.0 [expr {$rail + 0.5}]

    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    puts [format "sawdem_clksq: drawn %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    writeall force

    # Write the stream from the top cell only: a second write in one session loses RPM
    gds write sawdem_clksq.gds
}

if {[catch sawdem_clksq::main message]} {
    puts stderr "sawdem_clksq: $::errorInfo"
    quit -noprompt
}
quit -noprompt
