# sawdem core layout

namespace eval sawdem_core {
    variable folder [file dirname [file normalize [info script]]]
}

# Paint one rectangle, in microns
proc sawdem_core::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a rectangle and label it as a port
proc sawdem_core::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a kit device with its centre at x y
proc sawdem_core::device {name kind x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

# Paint one contact with its metal pads, centred at x y
proc sawdem_core::via {kind x y {width 0} {height 0}} {
    # Contact size, lower pad and margin, upper pad and margin
    set sizes {
        mcon {0.17 li 0.04 m1 0.08}
        via1 {0.26 m1 0.06 m2 0.06}
        via2 {0.28 m2 0.06 m3 0.11}
        via3 {0.32 m3 0.09 m4 0.09}
    }
    lassign [dict get $sizes $kind] size lower lower_margin upper upper_margin
    set half_x [expr {max($size, $width) / 2.0}]
    set half_y [expr {max($size, $height) / 2.0}]
    foreach {layer margin} [list $lower $lower_margin $upper $upper_margin] {
        rect $layer [expr {$x - $half_x - $margin}] [expr {$y - $half_y - $margin}] \
            [expr {$x + $half_x + $margin}] [expr {$y + $half_y + $margin}]
    }
    rect $kind [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Stack contacts from one level to another (0 li, 1 m1, 2 m2, 3 m3, 4 m4)
proc sawdem_core::stack {x y from to} {
    set kinds {mcon via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds $level] $x $y
    }
}

# Draw a tap ring on a centre line, with first metal over its contacts
proc sawdem_core::ring {x1 y1 x2 y2 tap} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    if {$tap eq "psub"} {
        sky130::subconn_guard_draw
    } else {
        sky130::guard_ring_draw nsc nsd
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2 $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
    }
}

# Join a kit resistor's segments in series; segment 0 starts at its bottom end
proc sawdem_core::chain {x y width length count} {
    set pitch [expr {$width + 0.48}]
    set reach [expr {$length / 2.0 - 0.08}]
    set half [expr {$width / 2.0 - 0.05}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set left [expr {$x + ($i - ($count - 1) / 2.0) * $pitch - $half}]
        set right [expr {$left + $pitch + 2 * $half}]
        if {$i % 2 == 0} {
            rect m1 $left [expr {$y + $reach + 0.1}] $right [expr {$y + $reach + 2.06}]
        } else {
            rect m1 $left [expr {$y - $reach - 2.06}] $right [expr {$y - $reach - 0.1}]
        }
    }
}

# End of a resistor chain: centre of segment's contact at the given end
proc sawdem_core::chain_end {x y width length count segment end} {
    set pitch [expr {$width + 0.48}]
    set reach [expr {$length / 2.0 - 0.08 + 1.08}]
    set sign [expr {$end eq "top" ? 1 : -1}]
    return [list [expr {$x + ($segment - ($count - 1) / 2.0) * $pitch}] [expr {$y + $sign * $reach}]]
}

# Peak detector: followers in an isolated p-well, bleed and two RC sections
proc sawdem_core::draw_peak {} {
    set follower_w 10
    set follower_l 1
    set bleed {1 24.25 8}
    set first_rc {1 21.25 4}
    set second_rc {1 22.6 5}

    load sawdem_peak
    set yc 9.6

    # Followers: dummy, A, B, B, A, dummy, split in two fingers each
    set fingers {dummy 4.3 a1 7.7 a2 11.4 a2 15.1 a1 18.8 dummy 22.2}
    set index 0
    foreach {role x} $fingers {
        set count [expr {$role eq "dummy" ? 1 : 2}]
        device follower$index nfet_01v8_lvt $x $yc w $follower_w l $follower_l nf $count guard 0
        incr index
        if {$role eq "dummy"} {
            rect m1 [expr {$x - 0.8}] [expr {$yc - 5.45}] [expr {$x + 0.8}] [expr {$yc + 5.45}]
            via via1 $x [expr {$yc - 2.7}] 0.26 3.4
            continue
        }

        # Drains up to vdd, sources down to the follower output
        foreach side {-1.29 1.29} {
            via via1 [expr {$x + $side}] [expr {$yc + 2.7}] 0.26 3.4
        }
        via via1 $x [expr {$yc - 2.7}] 0.26 3.4

        # Gates of a1 from the top contacts, of a2 from the bottom
        set sign [expr {$role eq "a1" ? 1 : -1}]
        rect m1 [expr {$x - 1.125}] [expr {$yc + $sign * 5.16}] [expr {$x + 1.125}] [expr {$yc + $sign * 5.39}]
        rect m1 [expr {$x - 0.2}] [expr {$yc + $sign * 5.2}] [expr {$x + 0.2}] [expr {$yc + $sign * 6.4}]
        via via1 $x [expr {$yc + $sign * 6.2}]
    }
    rect m2 0 [expr {$yc + 5.9}] 19.2 [expr {$yc + 6.5}]
    rect m2 0 [expr {$yc - 6.5}] 15.5 [expr {$yc - 5.9}]
    rect m2 -1.5 [expr {$yc + 0.9}] 26.8 [expr {$yc + 4.5}]
    rect m2 1.8 [expr {$yc - 4.5}] 22.5 [expr {$yc - 0.9}]

    # Isolated p-well tied to the follower output, n-well ring to vdd
    rect pwell 1.03 1.03 25.47 [expr {2 * $yc - 1.03}]
    box 0um 0um 26.5um [expr {2 * $yc}]um
    sky130::deep_nwell_draw
    ring 2.0 [expr {$yc - 7.5}] 24.5 [expr {$yc + 7.5}] psub
    via via1 2.0 [expr {$yc - 2.7}] 0.26 3.4
    rect m1 26.385 0.4 26.675 [expr {2 * $yc - 0.4}]
    rect mcon 26.445 1.0 26.615 [expr {2 * $yc - 1.0}]
    via via1 26.53 [expr {$yc + 2.7}] 0.26 3.4
    rect m1 -0.175 0.4 0.115 [expr {2 * $yc - 0.4}]
    rect mcon -0.115 1.0 0.055 [expr {2 * $yc - 1.0}]
    via via1 -0.03 [expr {$yc + 2.7}] 0.26 3.4

    # Capacitors: hold twice below, mid and env above, plates on one vss sheet
    set caps {hold 15.93 36.2 hold 49.63 36.2 mid 15.93 68.4 env 49.63 68.4}
    set index 1
    foreach {net x y} $caps {
        device cap$index cap_mim_m3_1 $x $y w 30 l 30 bconnect 0
        incr index
    }
    rect m3 0 21.0 65.56 83.6

    # Resistors under the lower capacitors
    lassign $first_rc rc1_w rc1_l rc1_n
    lassign $second_rc rc2_w rc2_l rc2_n
    lassign $bleed bleed_w bleed_l bleed_n
    set resistors [list rfirst 4.5 $first_rc rsecond 13.5 $second_rc rbleed 26.5 $bleed]
    foreach {name x values} $resistors {
        lassign $values width length count
        device $name res_high_po_0p69 $x 36.2 w $width wmax $width l $length nx $count
        chain $x 36.2 $width $length $count
        set end [lindex [chain_end $x 36.2 $width $length $count 0 bottom] 0]
        set ring_x [expr {$x + ($count * $width + ($count - 1) * 0.48) / 2.0 + 0.565}]
        set ring_y [expr {36.2 - $length / 2.0 + 0.08 - 2.725}]
        via mcon $ring_x 26.6
    }

    # Resistor rings joined on first metal, tied to the sheet beside the capacitors
    # Vias stay off the capacitor area, where the kit allows no second via.
    rect m1 7.62 26.45 32.91 26.75
    stack 32.745 26.6 1 3

    # Follower output: capacitor plates, bleed and first section
    # Each unit's right edge carries its bottom plate up to fourth metal, so the
    # top plates leave downwards and join on third metal below the sheet.
    foreach x {14 44} {
        rect m4 [expr {$x - 2.0}] 18.1 [expr {$x + 2.0}] 24.0
        via via3 $x 18.8 1.2 0.6
    }
    rect m3 9.5 18.2 44.8 19.4
    via via2 10 18.8
    rect m3 9.6 6.5 10.4 19.4
    via via2 10 [expr {$yc - 2.7}] 0.4 3.0
    set hold_ends [list [chain_end 4.5 36.2 $rc1_w $rc1_l $rc1_n 0 bottom] \
        [chain_end 26.5 36.2 $bleed_w $bleed_l $bleed_n 0 bottom]]
    foreach end $hold_ends {
        lassign $end x y
        via via1 $x $y 0.3 1.2
        rect m2 [expr {$x - 0.25}] 18.2 [expr {$x + 0.25}] $y
    }
    rect m2 [lindex $hold_ends 0 0] 18.2 [lindex $hold_ends 1 0] 19.4

    # Bleed to vss through the plate sheet
    lassign [chain_end 26.5 36.2 $bleed_w $bleed_l $bleed_n [expr {$bleed_n - 1}] bottom] x y
    via via1 $x $y 0.3 1.2
    via via2 $x $y 0.3 1.2

    # Mid node: both sections to the upper left plate
    lassign [chain_end 4.5 36.2 $rc1_w $rc1_l $rc1_n [expr {$rc1_n - 1}] bottom] x1 y1
    lassign [chain_end 13.5 36.2 $rc2_w $rc2_l $rc2_n 0 bottom] x2 y2
    rect m1 [expr {$x1 - 0.4}] 23.6 [expr {$x2 + 0.4}] 24.9
    via via1 8.6 24.25 0.3 0.8
    rect m2 8.4 24.0 8.8 50.8
    rect m2 -2.6 50.0 8.8 50.8
    via via2 -2.2 50.4 0.4 0.4
    rect m3 -2.6 49.9 -1.8 68.0
    via via3 -2.2 67.6 0.4 0.4
    rect m4 -2.7 66.0 3.0 69.0

    # Envelope: second section to the upper right plate and the port
    lassign [chain_end 13.5 36.2 $rc2_w $rc2_l $rc2_n [expr {$rc2_n - 1}] top] x y
    via via1 $x $y 0.3 1.2
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.4}] 67.8 [expr {$y + 0.4}]
    via via2 67.4 $y 0.4 0.4
    rect m3 67.0 38.0 67.8 86.2
    rect m3 52.0 85.0 67.8 86.2
    via via3 55.0 85.6 1.2 0.6
    rect m4 53.0 80.0 57.0 86.3

    # Ports
    pin a1 m2 0 [expr {$yc + 5.9}] 1.0 [expr {$yc + 6.5}]
    pin a2 m2 0 [expr {$yc - 6.5}] 1.0 [expr {$yc - 5.9}]
    pin env m3 67.0 38.0 67.8 40.0
    pin vdd m2 -1.5 [expr {$yc + 0.9}] -0.5 [expr {$yc + 4.5}]
    pin vss m3 30.0 82.0 36.0 83.6
}

# One hold switch or inverter device, its terminals dropped to the track rows
proc sawdem_core::place_switch {name kind x y width length nets} {
    variable tracks
    device $name $kind $x $y w $width l $length nf 1 guard 1 topc 0 botc 1
    set well [expr {[string match p* $kind] ? 0.655 : 0.63}]
    set half [expr {$width / 2.0 + $well}]
    set strip [expr {$length / 2.0 + 0.145}]
    set side [expr {$length / 2.0 + 0.715}]
    lassign $nets left right gate body

    # Source and drain up over the ring, then out to the sides
    foreach net [list $left $right] sign {-1 1} {
        set column [expr {$x + $sign * ($side + 0.45)}]
        set inner [expr {$x + $sign * $strip}]
        rect m1 [expr {$inner - 0.115}] [expr {$y + $half - 0.7}] [expr {$inner + 0.115}] [expr {$y + $half + 0.85}]
        rect m1 [expr {min($inner, $column) - 0.115}] [expr {$y + $half + 0.45}] \
            [expr {max($inner, $column) + 0.115}] [expr {$y + $half + 0.85}]
        via via1 $column [expr {$y + $half + 0.65}]
        drop $column [expr {$y + $half + 0.65}] $net
    }

    # Gate from its bottom contact
    rect m1 [expr {$x - 0.145}] [expr {$y - $half - 0.85}] [expr {$x + 0.145}] [expr {$y - $half + 0.5}]
    via via1 $x [expr {$y - $half - 0.65}]
    drop $x [expr {$y - $half - 0.65}] $gate

    # Body from the ring's right side
    set column [expr {$x + $side + 1.15}]
    via mcon [expr {$x + $side}] $y
    rect m1 [expr {$x + $side - 0.165}] [expr {$y - 0.165}] $column [expr {$y + 0.165}]
    via via1 $column $y
    drop $column $y $body
}

# Second metal from a via down to its net's track row
proc sawdem_core::drop {x y net} {
    variable tracks
    set row [dict get $tracks $net]
    rect m2 [expr {$x - 0.15}] [expr {$row - 0.2}] [expr {$x + 0.15}] $y
    via via2 $x $row
}

# High-pass: capacitor over its resistor, hold switch and inverter below
proc sawdem_core::draw_hpf {} {
    variable tracks
    set resistor {0.35 27.5 40}
    set switch_n {1 0.15}
    set switch_p {1 0.35}
    set inverter_n {0.42 0.15}
    set inverter_p {0.84 0.15}

    load sawdem_hpf
    set row -4.0
    set tracks {}
    foreach net {hp vref hold hold_b vdd vss} {
        dict set tracks $net [expr {$row - 2.6 - [dict size $tracks]}]
    }

    # Capacitor over the resistor, both in the guard ring
    lassign $resistor width length count
    device resistor res_high_po_0p35 18 17.5 w $width l $length nx $count
    chain 18 17.5 $width $length $count
    device cap cap_mim_m3_1 18 17.5 w 30 l 30 bconnect 0
    ring -1.0 -12.6 36.0 35.0 psub
    set ring_x [expr {18 - ($count * $width + ($count - 1) * 0.48) / 2.0 - 0.565}]
    via mcon $ring_x 4.1
    rect m1 -1.0 3.95 $ring_x 4.25

    # Top plate to the resistor's hp end
    rect m4 3.0 -0.4 6.0 4.0
    via via3 4.5 0.2
    rect m3 3.0 -0.4 6.0 0.8
    via via2 3.5 0.2
    lassign [chain_end 18 17.5 $width $length $count 0 bottom] x y
    via via1 $x $y 0.26 1.2
    rect m2 [expr {$x - 0.25}] -0.1 3.8 0.5
    rect m2 [expr {$x - 0.25}] -0.1 [expr {$x + 0.25}] $y
    drop $x 0.2 hp
    lassign [chain_end 18 17.5 $width $length $count [expr {$count - 1}] bottom] x y
    via via1 $x $y 0.26 1.2
    drop $x $y vref

    # Switch pair and inverter
    lassign $switch_n width length
    place_switch switch_n nfet_01v8_lvt 8.0 $row $width $length {hp vref hold vss}
    lassign $switch_p width length
    place_switch switch_p pfet_01v8_lvt 14.0 $row $width $length {hp vref hold_b vdd}
    lassign $inverter_p width length
    place_switch inverter_p pfet_01v8 20.0 $row $width $length {hold_b vdd hold vdd}
    lassign $inverter_n width length
    place_switch inverter_n nfet_01v8 26.0 $row $width $length {hold_b vss hold vss}

    # Track rows, the shared ones run out to the left
    set index 0
    foreach {net y} $tracks {
        set left [expr {$net eq "hold_b" ? 12.0 : -7.0 + $index}]
        set right [expr {$net eq "vref" ? 34.5 : 28.5}]
        rect m3 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
        incr index
    }
    via via1 -1.0 [dict get $tracks vss]
    via via2 -1.0 [dict get $tracks vss]

    # Ports
    foreach {net y} $tracks {
        if {$net eq "hold_b"} continue
        set left [expr {-7.0 + [lsearch [dict keys $tracks] $net]}]
        pin $net m3 $left [expr {$y - 0.25}] [expr {$left + 0.5}] [expr {$y + 0.25}]
    }
    pin env m3 2.07 28.0 3.0 30.0
}

# Top cell: comparator and DAC below a channel, peak detector and high-pass above
proc sawdem_core::draw_core {} {
    set compdac_size {110 60}
    set signals {vss vdd hp vref hold hyst_en trim4 trim3 trim2 trim1 trim0 data ibias}

    # Comparator and DAC, or its reserved area
    set joined [expr {[namespace exists ::sawdem_compdac] && [info exists ::sawdem_compdac::pins]}]
    if {$joined} {
        ::sawdem_compdac::draw
        load sawdem_compdac
        select top cell
        set bounds [box values]
        set compdac_size [list [expr {[lindex $bounds 2] * 0.005}] [expr {[lindex $bounds 3] * 0.005}]]
    }
    lassign $compdac_size compdac_width compdac_height
    draw_peak
    draw_hpf

    load sawdem_core
    if {$joined} {
        box 0 0 0 0
        getcell sawdem_compdac child 0 0
    }

    # Channel rows above the comparator
    set rows {}
    foreach net $signals {
        dict set rows $net [expr {$compdac_height + 2.0 + 1.2 * [dict size $rows]}]
    }
    set peak_x 4.0
    set peak_y [expr {[dict get $rows ibias] + 3.5}]
    set hpf_x [expr {$peak_x + 79.0}]
    set hpf_y [expr {$peak_y + 14.0}]
    set right [expr {max($hpf_x + 37.0, $compdac_width)}]
    set top [expr {$peak_y + 84.6}]

    box ${peak_x}um ${peak_y}um ${peak_x}um ${peak_y}um
    getcell sawdem_peak child 0 0
    box ${hpf_x}um ${hpf_y}um ${hpf_x}um ${hpf_y}um
    getcell sawdem_hpf child 0 0

    # Rings: vss inside, vdd outside
    foreach {net offset} {vss 3.0 vdd 6.0} {
        set x1 [expr {-$offset - 2.0}]
        set y1 [expr {-$offset - 2.0}]
        set x2 [expr {$right + $offset + 2.0}]
        set y2 [expr {$top + $offset + 2.0}]
        rect m3 $x1 $y1 $x2 [expr {$y1 + 2.0}]
        rect m3 $x1 [expr {$y2 - 2.0}] $x2 $y2
        rect m3 $x1 $y1 [expr {$x1 + 2.0}] $y2
        rect m3 [expr {$x2 - 2.0}] $y1 $x2 $y2
        pin $net m3 $x1 [expr {$y2 - 2.0}] [expr {$x1 + 2.0}] $y2
    }

    # Channel rows, the signals labelled at the left edge
    foreach {net y} $rows {
        set start [expr {$net eq "vss" ? -4.0 : $net eq "vdd" ? -7.0 : -10.0}]
        rect m2 $start [expr {$y - 0.25}] $right [expr {$y + 0.25}]
        if {$net in {vss vdd}} {
            via via2 $start $y 0.4 0.3
        } else {
            pin $net m2 -10.0 [expr {$y - 0.25}] -9.0 [expr {$y + 0.25}]
        }
    }

    # Comparator pads up to their rows
    if {$joined} {
        dict for {net pad} $::sawdem_compdac::pins {
            lassign $pad x y
            rect m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {[dict get $rows $net] + 0.3}]
            via via2 $x [dict get $rows $net] 0.4 0.3
        }
    }

    # High-pass ports down and left to their rows, clear of the comparator's pads
    set index 0
    set step 0
    foreach net {hp vref hold hold_b vdd vss} {
        if {$net ne "hold_b"} {
            set x [expr {$hpf_x - 7.0 + $index + 0.25}]
            set y [expr {$hpf_y - 6.6 - $index}]
            set level [expr {$peak_y + 1.6 - 0.9 * $step}]
            set drop [expr {$peak_x + 56.25 + $step}]
            set row [dict get $rows $net]
            rect m3 [expr {$x - 0.25}] [expr {$level - 0.25}] [expr {$x + 0.25}] $y
            rect m3 [expr {$drop - 0.25}] [expr {$level - 0.25}] [expr {$x + 0.25}] [expr {$level + 0.25}]
            rect m3 [expr {$drop - 0.25}] [expr {$row - 0.3}] [expr {$drop + 0.25}] [expr {$level + 0.25}]
            via via2 $drop $row 0.4 0.3
            incr step
        }
        incr index
    }

    # Peak detector inputs, supply and plates
    set yc 9.6
    foreach {net y} [list a1 [expr {$peak_y + $yc + 6.2}] a2 [expr {$peak_y + $yc - 6.2}]] {
        rect m2 -10.0 [expr {$y - 0.3}] [expr {$peak_x + 1.0}] [expr {$y + 0.3}]
        pin $net m2 -10.0 [expr {$y - 0.3}] -9.0 [expr {$y + 0.3}]
    }
    rect m2 -7.5 [expr {$peak_y + $yc + 0.9}] $peak_x [expr {$peak_y + $yc + 4.5}]
    via via2 -7.0 [expr {$peak_y + $yc + 2.7}] 0.4 3.0
    rect m3 [expr {$peak_x + 2.0}] [expr {$peak_y + 82.0}] [expr {$peak_x + 45.0}] [expr {$top + 5.0}]

    # Envelope from the peak detector to the high-pass plate
    rect m3 [expr {$peak_x + 67.0}] [expr {$peak_y + 40.0}] [expr {$hpf_x + 3.0}] [expr {$peak_y + 44.0}]
}

# Draw everything and write the layout into the current folder
proc sawdem_core::main {} {
    variable folder
    set compdac [file join $folder sawdem_compdac.tcl]
    if {[file exists $compdac]} {
        uplevel #0 [list source $compdac]
    } else {
        puts "sawdem_core: no $compdac, its area is left empty"
    }
    draw_core
    load sawdem_core
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    puts [format "sawdem_core: drawn %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    writeall force

    # Write the stream from the top cell only: a second write in one session loses RPM
    gds write sawdem_core.gds
}

if {[catch sawdem_core::main message]} {
    puts stderr "sawdem_core: $::errorInfo"
    quit -noprompt
}
quit -noprompt
