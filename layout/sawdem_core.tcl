# sawdem core layout

namespace eval sawdem_core {}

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

# High-pass: two capacitors over the resistor, hold switch and inverter below
proc sawdem_core::draw_hpf {} {
    variable tracks
    set resistor {0.35 27.5 20}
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

    # Place the capacitors on one env sheet, the resistor's hp end under their gap
    lassign $resistor width length count
    set span [expr {$count * $width + ($count - 1) * 0.48}]
    set resistor_x [expr {34.85 + ($span - $width) / 2.0}]
    device resistor res_high_po_0p35 $resistor_x 17.5 w $width l $length nx $count
    chain $resistor_x 17.5 $width $length $count
    device cap1 cap_mim_m3_1 18 17.5 w 30 l 30 bconnect 0
    device cap2 cap_mim_m3_1 51.7 17.5 w 30 l 30 bconnect 0
    rect m3 2.07 2.3 67.63 32.7
    ring -1.0 -12.6 69.7 35.0 psub
    set ring_x [expr {$resistor_x + $span / 2.0 + 0.565}]
    via mcon $ring_x 4.1
    rect m1 $ring_x 3.95 69.7 4.25

    # Join the top plates below the first unit's bottom-plate strip
    # That strip carries env on fourth metal along the unit's right edge. The hp
    # bar passes below its end instead of crossing the gap.
    rect m4 30.5 -0.4 39.2 1.0
    rect m4 30.5 -0.4 31.8 4.0
    rect m4 37.9 -0.4 39.2 4.0
    rect m3 34.4 -0.4 36.4 0.8
    via via3 35.8 0.2
    via via2 34.85 0.2

    # Drop the resistor ends to the hp and vref rows
    lassign [chain_end $resistor_x 17.5 $width $length $count 0 bottom] hp_x y
    via via1 $hp_x $y 0.26 1.2
    drop $hp_x $y hp
    lassign [chain_end $resistor_x 17.5 $width $length $count [expr {$count - 1}] bottom] vref_x y
    via via1 $vref_x $y 0.26 1.2
    drop $vref_x $y vref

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
    set ends [dict create hp [expr {$hp_x + 0.25}] vref [expr {$vref_x + 0.25}]]
    set index 0
    foreach {net y} $tracks {
        set left [expr {$net eq "hold_b" ? 12.0 : -7.0 + $index}]
        set right [expr {[dict exists $ends $net] ? [dict get $ends $net] : 28.5}]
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

# Comparator and trim DAC

namespace eval sawdem_compdac {
    # load widths (um), each pair side by side as one finger each, dummies at the row ends
    variable load_w {18 5.4 19 5.4 20 6.6 21 6.6 28 4.6 29 4.6 36 2 37 2}
    variable load_l 4

    # pad centres (um, lower-left corner of the cell at 0 0)
    variable pins {
        vss {1.0 97.175} vdd {3.6 97.175}
        ibias {41.62 97.175} trim0 {44.62 97.175} trim1 {47.62 97.175}
        trim2 {50.62 97.175} trim3 {53.62 97.175} trim4 {56.62 97.175}
        vref {67.62 97.175} hp {70.62 97.175} hold {73.62 97.175}
        hyst_en {76.62 97.175} data {79.62 97.175}
    }

    variable cell sawdem_compdac
    variable scale 200
    variable devs {}
    variable tracky {}
    variable use {}
    variable count 0
}

# Geometry

proc sawdem_compdac::q {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc sawdem_compdac::rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc sawdem_compdac::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc sawdem_compdac::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a tap ring 0.5 um wide on li and metal1; kind p ties vss, kind n ties vdd in its own n-well
proc sawdem_compdac::ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    }
    foreach side [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.5}] $y2] [list [expr {$x2 - 0.5}] $y1 $x2 $y2]] {
        strip $kind {*}$side
    }
}

# Draw one side of a tap ring, or a tap strip
proc sawdem_compdac::strip {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set a [expr {$x1 + 0.165}]
    set b [expr {$y1 + 0.165}]
    set c [expr {$x2 - 0.165}]
    set d [expr {$y2 - 0.165}]
    rect ${diff}cont $a $b $c $d
    rect mcon $a $b $c $d
}

# Make one kit cell for each size, and measure its channel and gate contact once
proc sawdem_compdac::device {model w l {both 0}} {
    variable devs
    variable cell
    variable scale
    variable count
    set key [list $model $w $l $both]
    if {[dict exists $devs $key]} {
        return [dict get $devs $key]
    }

    # generate away from the layout, then keep only the definition
    set name [dict get {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt} $model]
    set before [cellname list children $cell]
    box values 0 -400um 0 -400um
    incr count
    magic::gencell sky130::sky130_fd_pr__$name probe$count w $w l $l nf 1 guard 0 \
        topc 1 botc $both
    set def ""
    foreach child [cellname list children $cell] {
        if {$child ni $before} {set def $child}
    }
    select cell probe$count
    delete

    # measure the channel and the gate contact in the definition
    load $def
    select top cell
    select clear
    select area [dict get {n nmos nl nmoslvt p pmos pl pmoslvt} $model]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select area polycont
    lassign [select bbox] p1 p2 p3 p4
    select clear
    load $cell
    set cx [expr {($x1 + $x2) / 2.0 / $scale}]
    set cy [expr {($y1 + $y2) / 2.0 / $scale}]
    set geometry [dict create def $def cx $cx cy $cy \
        l [expr {($x2 - $x1) / double($scale)}] w [expr {($y2 - $y1) / double($scale)}] \
        gate [expr {($p2 + $p4) / 2.0 / $scale - $cy}]]
    dict set devs $key $geometry
    return $geometry
}

# Place a device with its channel centred on x y
proc sawdem_compdac::place {geometry x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell [dict get $geometry def] child [q [dict get $geometry cx]]um [q [dict get $geometry cy]]um
}

# Channels and columns

proc sawdem_compdac::channel {name nets y0} {
    variable tracky
    set y $y0
    foreach net $nets {
        dict set tracky $name $net $y
        set y [expr {$y + 0.5}]
    }
    return [expr {$y - 0.5}]
}

# Run a stub from a terminal down or up to its track, with the via on the track
proc sawdem_compdac::tap {chan net x y} {
    variable tracky
    variable use
    set ty [dict get $tracky $chan $net]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $ty)}] [expr {$x + 0.115}] [expr {max($y, $ty)}]
    via1 $x $ty
    dict lappend use $chan/$net $x
}

# Draw the tracks of every channel, joining each net to its column
proc sawdem_compdac::tracks {columns} {
    variable tracky
    variable use
    set reach {}
    dict for {chan nets} $tracky {
        dict for {net y} $nets {
            set xs {}
            if {[dict exists $use $chan/$net]} {set xs [dict get $use $chan/$net]}
            if {[dict exists $columns $net]} {
                foreach x [dict get $columns $net] {
                    lappend xs $x
                    via2 $x $y
                    dict lappend reach $net $y
                }
            }
            if {[llength $xs] < 2} {
                puts "sawdem_compdac: track $net in $chan has [llength $xs] connection"
                continue
            }
            set xs [lsort -real $xs]
            rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.13}] \
                [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.13}]
        }
    }
    return $reach
}

# Place a row of kit devices: each entry is {model w l left gate right},
# {dummy model w l} or {gap um}; diffusions sit on y
proc sawdem_compdac::row {devices x y sd gates rail} {
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        if {[lindex $entry 0] eq "dummy"} {
            lassign $entry - model w l
            set left $rail
        } else {
            lassign $entry model w l left gate right
        }
        set d [device $model $w $l]
        set l [dict get $d l]
        set w [dict get $d w]
        set cx [expr {$x + $l / 2.0 + 0.29}]
        set cy [expr {$y + $w / 2.0}]
        place $d $cx $cy
        set xl [expr {$cx - $l / 2.0 - 0.145}]
        set xr [expr {$cx + $l / 2.0 + 0.145}]
        set gy [expr {$cy + [dict get $d gate]}]
        if {[lindex $entry 0] eq "dummy"} {
            # dummy: every terminal on the rail under one plate
            rect metal1 [expr {$xl - 0.115}] $y [expr {$xr + 0.115}] [expr {$gy + 0.115}]
            tap $sd $rail $xl [expr {$y + 0.1}]
        } else {
            tap $sd $left $xl [expr {$y + 0.1}]
            tap $sd $right $xr [expr {$y + 0.1}]
            tap $gates $gate $cx $gy
        }
        set x [expr {$x + $l + 0.58 + 0.7}]
    }
    return $x
}

# Measure the width of a row
proc sawdem_compdac::span {devices} {
    set x 0.0
    foreach entry $devices {
        switch [lindex $entry 0] {
            gap {set x [expr {$x + [lindex $entry 1]}]}
            dummy {set x [expr {$x + [lindex $entry 3] + 1.28}]}
            default {set x [expr {$x + [lindex $entry 2] + 1.28}]}
        }
    }
    return [expr {$x - 0.7}]
}

# Find the tallest gate contact above the diffusion in a row
proc sawdem_compdac::height {devices} {
    set top 0.0
    foreach entry $devices {
        switch [lindex $entry 0] {
            gap {continue}
            dummy {lassign $entry - model w l}
            default {lassign $entry model w l}
        }
        set d [device $model $w $l]
        set top [expr {max($top, [dict get $d w] / 2.0 + [dict get $d gate])}]
    }
    return $top
}

# Draw a tier: source-drain channel, one row of devices, gate channel; each half of the row is
# {kind devices x1 x2} in its own tap ring, tied where its rail's track crosses the ring
proc sawdem_compdac::tier {name y sd gates halves} {
    variable tracky
    variable use
    set top [channel ${name}s $sd [expr {$y + 1.43}]]
    set ydev [expr {$top + 1.0}]
    set high 0.0
    foreach half $halves {
        set high [expr {max($high, [height [lindex $half 1]])}]
    }
    set top [channel ${name}g $gates [expr {$ydev + $high + 1.0}]]
    set ytop [expr {$top + 1.43}]
    foreach half $halves {
        lassign $half kind devices x1 x2
        set rail [expr {$kind eq "p" ? "vss" : "vdd"}]
        ring $kind $x1 $y $x2 $ytop
        row $devices [expr {($x1 + $x2 - [span $devices]) / 2.0}] $ydev ${name}s ${name}g $rail
        foreach x [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]] {
            via1 $x [dict get $tracky ${name}s $rail]
            dict lappend use ${name}s/$rail $x
        }
    }
    return $ytop
}

# Draw the trim DAC array, 2 x 16 unit stacks of three W 1 L 14 devices in series, ringed by
# single dummy devices; devices of a stack share diffusion, so the array has no inner wiring
proc sawdem_compdac::dac {} {
    variable width
    variable sinkx
    variable dacy
    set d [device n 1 14 1]
    set half [expr {[dict get $d l] / 2.0}]
    set pitch [expr {2 * $half + 0.29}]

    # place columns of devices: dummy and stack A, sink columns, stack B and dummy
    set c {}
    for {set i 0} {$i < 4} {incr i} {
        lappend c [expr {1.3 + $half + 0.29 + $i * $pitch}]
    }
    set edge [expr {[lindex $c 3] + $half + 0.26}]
    set sinkx {}
    foreach net {sink4 sink3 sink2 sink1 sink0 sink_fixed} {
        dict set sinkx $net [expr {$edge + 0.9 + [dict size $sinkx]}]
    }
    set start [expr {[dict get $sinkx sink_fixed] + 0.9 + $half + 0.26}]
    for {set i 0} {$i < 4} {incr i} {
        lappend c [expr {$start + $i * $pitch}]
    }
    set width [expr {[lindex $c 7] + $half + 0.29 + 1.3}]

    # map rows 0 to 7 common-centroid (stack A, stack B); rows 8 to 15 mirror it
    # through the centre, where bit 0 faces the fixed unit
    set map {{sink4 sink4} {sink3 sink4} {sink4 sink2} {sink3 sink4}
             {sink4 sink3} {sink2 sink4} {sink4 sink3} {sink0 sink1}}
    set rows {}
    for {set r 0} {$r < 16} {incr r} {
        if {$r < 8} {
            lappend rows [lindex $map $r]
        } else {
            set pair [lindex $map [expr {15 - $r}]]
            lappend rows [list [lindex $pair 1] [lindex $pair 0]]
        }
    }
    lset rows 8 1 sink_fixed

    # draw rows of stacks, dummy rows at the bottom and top; a tap strip across the centre
    # keeps every diffusion within 15 um of a tap
    set y0 [expr {1.3 + [dict get $d w] / 2.0 + 0.44}]
    set ys {}
    for {set r 0} {$r < 18} {incr r} {
        lappend ys [expr {$y0 + $r * 2.2 + ($r > 8 ? 1.6 : 0)}]
    }
    set mid [expr {([lindex $ys 8] + [lindex $ys 9]) / 2.0}]
    strip p 0 [expr {$mid - 0.25}] $width [expr {$mid + 0.25}]
    set dacy {}
    for {set r 0} {$r < 18} {incr r} {
        set y [lindex $ys $r]
        foreach x $c {
            place $d $x $y
        }
        if {$r == 0 || $r == 17} {
            rect metal1 0.25 [expr {$y - 0.89}] [expr {$width - 0.25}] [expr {$y + 0.89}]
            continue
        }
        rect metal1 0.25 [expr {$y - 0.89}] [expr {[lindex $c 0] + $half + 0.03}] [expr {$y + 0.89}]
        rect metal1 [expr {[lindex $c 7] - $half - 0.03}] [expr {$y - 0.89}] \
            [expr {$width - 0.25}] [expr {$y + 0.89}]

        # jog the sinks to their columns, stack A above the row centre and stack B below it
        lassign [lindex $rows [expr {$r - 1}]] neta netb
        set xa [dict get $sinkx $neta]
        set xb [dict get $sinkx $netb]
        rect metal1 [expr {[lindex $c 3] + $half + 0.03}] [expr {$y + 0.2}] [expr {$xa + 0.13}] [expr {$y + 0.46}]
        rect metal1 [expr {$xb - 0.13}] [expr {$y - 0.46}] [expr {[lindex $c 4] - $half - 0.03}] [expr {$y - 0.2}]
        foreach {x yv net} [list $xa [expr {$y + 0.33}] $neta $xb [expr {$y - 0.33}] $netb] {
            via1 $x $yv
            via2 $x $yv
            dict lappend dacy $net $yv
        }

        # join the gates of active rows by bars and the ibias straps
        if {$r < 16 && $r != 8} {
            set ya [expr {$y + 0.66}]
            set yb [expr {[lindex $ys [expr {$r + 1}]] - 0.66}]
            foreach {first last} {1 3 4 6} {
                rect metal1 [expr {[lindex $c $first] - $half + 0.02}] $ya \
                    [expr {[lindex $c $last] + $half - 0.02}] $yb
            }
            via1 [lindex $c 2] [expr {($ya + $yb) / 2.0}]
            via1 [lindex $c 5] [expr {($ya + $yb) / 2.0}]
        }
    }
    set height [expr {[lindex $ys 17] + [dict get $d w] / 2.0 + 0.44 + 1.3}]
    ring p 0 0 $width $height

    # run the ibias straps up to the bus above the ring
    variable tracky
    variable use
    set bus [expr {$height + 0.6}]
    dict set tracky dac ibias $bus
    foreach i {2 5} {
        set x [lindex $c $i]
        rect metal2 [expr {$x - 0.13}] [expr {[lindex $ys 1] + 1.1}] [expr {$x + 0.13}] $bus
        dict lappend use dac/ibias $x
    }
    return [expr {$bus + 0.6}]
}

# Draw the cell in the running Magic session
proc sawdem_compdac::draw {} {
    variable cell
    variable pins
    variable width
    variable sinkx
    variable dacy
    variable tracky {}
    variable use {}
    variable load_w
    variable load_l

    load $cell
    box values 0 0 1um 1um
    variable scale [lindex [box values] 2]

    # draw the trim DAC array
    set y [dac]
    set dactop [expr {$y - 1.2}]
    set xc [expr {$width / 2.0}]

    # list the switches and logic: DAC inverters and steering, then the comparator's; in every
    # channel a vdd track separates tp from tn, between neighbours that mirror each other
    set rown {}
    foreach k {4 3 2 1 0} {
        lappend rown [list n 0.42 0.15 vss trim$k bit${k}_b]
    }
    lappend rown {n 0.42 0.15 vss hold hold_b} {n 0.42 0.15 vss hyst_en hyst_b} \
        {n 0.42 0.15 vss stage2 stage3} {n 0.84 0.15 vss stage3 data} {gap 1.3}
    foreach k {4 3 2 1 0} {
        lappend rown [list n 0.42 0.5 sink$k trim$k tp] [list n 0.42 0.5 sink$k bit${k}_b tn]
    }
    lappend rown {n 0.42 0.5 sink_fixed vdd tn} {gap 1.3} \
        {n 0.42 0.15 tn hyst_en hyst_p} {n 0.42 0.15 tp hyst_en hyst_n} \
        {n 0.42 0.15 tn hold gain_p} {n 0.42 0.15 tp hold gain_n} {gap 1.3} \
        {n 1 0.15 hp hold_b inp} {n 1 0.15 vref hold inp} {n 1 0.15 vref vdd inn}

    # group the p-channel lvt devices on the right
    set rowp {}
    foreach k {4 3 2 1 0} {
        lappend rowp [list p 0.84 0.15 vdd trim$k bit${k}_b]
    }
    lappend rowp {p 0.84 0.15 vdd hold hold_b} {p 0.84 0.15 vdd hyst_en hyst_b} \
        {p 0.84 0.15 vdd stage2 stage3} {p 1.68 0.15 vdd stage3 data} \
        {p 0.42 0.15 vdd hyst_en hyst_p} {p 0.42 0.15 vdd hyst_en hyst_n} \
        {p 0.42 0.15 vdd hold gain_p} {p 0.42 0.15 vdd hold gain_n} {gap 1.3} \
        {pl 0.42 0.35 tn hyst_b hyst_p} {pl 0.42 0.35 tp hyst_b hyst_n} \
        {pl 0.42 0.35 tn hold_b gain_p} {pl 0.42 0.35 tp hold_b gain_n} \
        {pl 1 0.35 hp hold inp} {pl 1 0.35 vref hold_b inp} {pl 1 0.35 vref vss inn}

    set p2 [expr {$width - 2.6}]
    set p1 [expr {$p2 - [span $rowp] - 3.0}]
    set n2 [expr {$p1 - 1.5}]
    set n1 [expr {$n2 - [span $rown] - 3.0}]
    set y [tier logic $y \
        {vss bit4_b bit3_b bit2_b bit1_b bit0_b hold_b hyst_b stage3 data sink4 sink3 sink2
         sink1 sink0 sink_fixed gain_p hyst_p tp vdd tn hyst_n gain_n hp vref inp inn} \
        {trim4 trim3 trim2 trim1 trim0 bit4_b bit3_b bit2_b bit1_b bit0_b vdd vss hold hyst_en
         hold_b hyst_b stage2 stage3} \
        [list [list p $rown $n1 $n2] [list n $rowp $p1 $p2]]]
    set wellx $p1

    # place the input pair ABBA between dummies, tail and second-stage mirror beside it
    set pair {nl 8 1}
    set rown [list {n 4 2 vss ibias tail} {n 4 2 vss ibias tail} {n 4 2 vss ibias tail} {gap 1.3} \
        [list dummy {*}$pair] [list {*}$pair tail inp tp] [list {*}$pair tail inn tn] \
        [list {*}$pair tail inn tn] [list {*}$pair tail inp tp] [list dummy {*}$pair] {gap 1.3} \
        {n 2 2 vss mirror mirror} {n 2 2 vss mirror stage2}]

    # place the loads, each pair side by side, dummies at the ends
    set nets {18 {tp tp} 19 {tn tn} 20 {hyst_p tp} 21 {hyst_n tn} 28 {gain_p tp}
              29 {gain_n tn} 36 {tn mirror} 37 {tp stage2}}
    set rowp {}
    foreach m {36 37 18 19 20 21 28 29} {
        set w [dict get $load_w $m]
        if {[llength $rowp] == 0} {
            lappend rowp [list dummy pl $w $load_l]
        }
        lassign [dict get $nets $m] gate drain
        lappend rowp [list pl $w $load_l vdd $gate $drain]
    }
    lappend rowp [list dummy pl [lindex [lindex $rowp end] 1] $load_l]

    set p1 [expr {$p2 - [span $rowp] - 3.0}]
    set n2 [expr {$p1 - 1.5}]
    set n1 [expr {$n2 - [span $rown] - 3.0}]
    set ywell $y
    set y [tier analog [expr {$y + 1.0}] {stage2 mirror tail tp vdd tn vss} \
        {inp mirror inn ibias gain_p hyst_p tp vdd tn hyst_n gain_n} \
        [list [list p $rown $n1 $n2] [list n $rowp $p1 $p2]]]

    # join the n-wells across the gap between the two p-channel halves
    rect nwell [expr {$wellx - 0.18}] [expr {$ywell - 0.5}] [expr {$p2 + 0.18}] [expr {$ywell + 1.5}]

    # place columns: DAC sinks in the array's channel, tp and tn beside them, pads on the top edge
    set columns {}
    dict for {net x} $sinkx {
        dict set columns $net [list $x]
    }
    foreach {offset net} {-3.5 tp 3.5 tn 4.5 inp 6.5 inn 7.5 hyst_p 9.5 hyst_n 10.5 gain_p
                          12.5 gain_n 13.5 hold_b 15.5 hyst_b 16.5 stage3 18.5 stage2 19.5 mirror
                          -4.5 bit4_b -6.5 bit3_b -7.5 bit2_b -9.5 bit1_b -10.5 bit0_b} {
        dict set columns $net [list [expr {$xc + $offset}]]
    }
    set top [expr {$y + 3.0}]
    dict for {net at} $pins {
        dict set columns $net [list [lindex $at 0]]
    }
    dict lappend columns vss [expr {$width - 1.0}]
    dict lappend columns vdd [expr {$width - 3.6}]
    set reach [tracks $columns]
    dict for {net ys} $dacy {
        dict lappend reach $net {*}$ys
    }

    # draw signal columns from their lowest track to the top track or the pad
    dict for {net xs} $columns {
        if {$net in {vss vdd}} {continue}
        set ys [lsort -real [dict get $reach $net]]
        set x [lindex $xs 0]
        set high [lindex $ys end]
        if {[dict exists $pins $net]} {set high [expr {$top - 1.0}]}
        rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }

    # draw power columns on both edges, the vss ones over the DAC ring's sides
    foreach {x1 x2} {0 2 2.6 4.6} {
        rect metal3 $x1 0 $x2 $top
        rect metal3 [expr {$width - $x2}] 0 [expr {$width - $x1}] $top
    }
    for {set yv 1.0} {$yv < $dactop - 1.0} {set yv [expr {$yv + 3.0}]} {
        foreach x [list 0.25 [expr {$width - 0.25}]] {
            via1 $x $yv
            via2 $x $yv
        }
    }

    # draw pads on the top edge and make the first of each a port
    set ports {hp vref hold hyst_en trim4 trim3 trim2 trim1 trim0 data ibias vdd vss}
    set yv [expr {$top - 1.0}]
    set pads [concat $pins [list vss [list [expr {$width - 1.0}] $yv] vdd [list [expr {$width - 3.6}] $yv]]]
    set pins {}
    foreach {net at} $pads {
        set x [lindex $at 0]
        rect metal3 [expr {$x - 1.0}] [expr {$yv - 1.0}] [expr {$x + 1.0}] [expr {$yv + 1.0}]
        label $net c metal3
        if {![dict exists $pins $net]} {
            port make [expr {[lsearch $ports $net] + 1}]
            dict set pins $net [list [q $x] [q $yv]]
            if {[q $yv] != [q [lindex $at 1]]} {
                puts "sawdem_compdac: pad $net is now at [q $x] [q $yv]; update pins"
            }
        }
    }
    return $top
}

# Top cell: comparator and DAC below a channel, peak detector and high-pass above
proc sawdem_core::draw_core {} {
    set signals {vss vdd hp vref hold hyst_en trim4 trim3 trim2 trim1 trim0 data ibias}

    # Comparator and DAC
    ::sawdem_compdac::draw
    load sawdem_compdac
    select top cell
    set bounds [box values]
    set compdac_width [expr {[lindex $bounds 2] * 0.005}]
    set compdac_height [expr {[lindex $bounds 3] * 0.005}]
    draw_peak
    draw_hpf

    load sawdem_core
    box 0 0 0 0
    getcell sawdem_compdac child 0 0

    # Channel rows above the comparator
    set rows {}
    foreach net $signals {
        dict set rows $net [expr {$compdac_height + 2.0 + 1.2 * [dict size $rows]}]
    }
    set peak_x 4.0
    set peak_y [expr {[dict get $rows ibias] + 3.5}]
    set hpf_x [expr {$peak_x + 79.0}]
    set hpf_y [expr {$peak_y + 14.0}]
    set right [expr {max($hpf_x + 70.7, $compdac_width)}]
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
    dict for {net pad} $::sawdem_compdac::pins {
        lassign $pad x y
        rect m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {[dict get $rows $net] + 0.3}]
        via via2 $x [dict get $rows $net] 0.4 0.3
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
