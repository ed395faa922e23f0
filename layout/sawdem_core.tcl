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
    set bleed {1 20.25 8}
    set first_rc {1 21.25 4}
    set second_rc {1 20 3}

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

    # Capacitors: hold twice below, mid above, plates on one vss sheet
    set caps {hold 15.93 36.2 hold 49.63 36.2 mid 15.93 68.4}
    set index 1
    foreach {net x y} $caps {
        device cap$index cap_mim_m3_1 $x $y w 30 l 30 bconnect 0
        incr index
    }
    rect m3 0 21.0 65.56 51.4
    rect m3 0 51.4 31.86 83.6

    # Resistors under the lower capacitors
    lassign $first_rc rc1_w rc1_l rc1_n
    lassign $second_rc rc2_w rc2_l rc2_n
    lassign $bleed bleed_w bleed_l bleed_n
    set resistors [list rfirst 4.5 $first_rc rsecond 13.5 $second_rc rbleed 26.5 $bleed]
    foreach {name x values} $resistors {
        lassign $values width length count
        device $name res_high_po_0p69 $x 36.2 w $width wmax $width l $length nx $count
        chain $x 36.2 $width $length $count
        set ring_x [expr {$x + ($count * $width + ($count - 1) * 0.48) / 2.0 + 0.565}]
        via mcon $ring_x 26.6
    }

    # Rate resistors under the right capacitor, the second raised clear of the ring tie
    set rate_resistors [list rfast1 39.0 36.2 $first_rc rfast2 47.5 37.2 {1 15 4}]
    foreach {name x y values} $rate_resistors {
        lassign $values width length count
        device $name res_high_po_0p69 $x $y w $width wmax $width l $length nx $count
        chain $x $y $width $length $count
        set ring_x [expr {$x + ($count * $width + ($count - 1) * 0.48) / 2.0 + 0.565}]
        via mcon $ring_x 26.6
    }

    # Resistor rings joined on first metal, tied to the sheet beside the capacitors
    # Vias stay off the capacitor area, where the kit allows no second via.
    rect m1 7.62 26.45 [expr {$ring_x + 0.15}] 26.75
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

    # Envelope: second section out to the right edge
    lassign [chain_end 13.5 36.2 $rc2_w $rc2_l $rc2_n [expr {$rc2_n - 1}] top] x y
    via via1 $x $y 0.3 1.2
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.4}] 67.8 [expr {$y + 0.4}]
    via via2 67.4 $y 0.4 0.4

    # Rate switches and their inverter in one tier below the right capacitor
    set rown [list [list nl 2 0.15 mid rate fast1] [list nl 2 0.15 fast2 rate env] \
        [list n 0.42 0.15 vss rate rate_b]]
    set rowp [list [list pl 2 0.35 fast1 rate_b mid] [list pl 2 0.35 env rate_b fast2] \
        [list p 0.84 0.15 rate_b rate vdd]]
    set n1 33.0
    set n2 [expr {$n1 + [::sawdem_compdac::span $rown] + 3.0}]
    set p1 [expr {$n2 + 1.5}]
    set p2 [expr {$p1 + [::sawdem_compdac::span $rowp] + 3.0}]
    set ::sawdem_compdac::tracky {}
    set ::sawdem_compdac::use {}
    set top [::sawdem_compdac::tier rate 1.0 {vss mid fast1 env fast2 rate_b vdd} {rate rate_b} \
        [list [list p $rown $n1 $n2] [list n $rowp $p1 $p2]]]

    # Columns: the resistors' far ends, mid, env, the supplies and rate
    set rail 16.6
    lassign [chain_end 39.0 36.2 $rc1_w $rc1_l $rc1_n 0 bottom] hold_x hold_y
    lassign [chain_end 39.0 36.2 $rc1_w $rc1_l $rc1_n [expr {$rc1_n - 1}] bottom] fast1_x fast1_y
    lassign [chain_end 47.5 37.2 1 15 4 0 bottom] mid_x mid_y
    lassign [chain_end 47.5 37.2 1 15 4 3 bottom] fast2_x fast2_y
    set columns [dict create fast1 [list $fast1_x] fast2 [list $fast2_x] mid 53.0 env 67.4 \
        vss 58.0 rate_b 51.4 rate [expr {$n1 - 1.5}]]
    set reach [::sawdem_compdac::tracks $columns]
    dict for {net x} $columns {
        set ys [lsort -real [dict get $reach $net]]
        set y1 [expr {[lindex $ys 0] - 0.2}]
        set y2 [expr {[lindex $ys end] + 0.2}]
        switch -- $net {
            fast1 - fast2 - mid {set y2 [expr {$rail + 0.2}]}
            env {set y2 47.6}
            vss {set y2 21.2}
            rate {set y1 -1.0}
        }
        rect m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    }

    # Hold end to the hold bar, far ends down to their columns on second metal
    via via1 $hold_x $hold_y 0.3 1.2
    rect m2 [expr {$hold_x - 0.25}] 18.2 [expr {$hold_x + 0.25}] $hold_y
    via via2 $hold_x 18.8
    foreach {x y} [list $fast1_x $fast1_y $fast2_x $fast2_y] {
        via via1 $x $y 0.3 1.2
        rect m2 [expr {$x - 0.25}] $rail [expr {$x + 0.25}] $y
        via via2 $x $rail
    }

    # Mid across the resistors to its column and the second rate resistor
    via via1 $mid_x $mid_y 0.3 1.2
    rect m2 [expr {$mid_x - 0.25}] $mid_y [expr {$mid_x + 0.25}] 35.25
    rect m2 8.4 34.75 53.25 35.25
    rect m2 52.75 $rail 53.25 35.25
    via via2 53.0 $rail

    # Supply rail of the tier to the followers' drain plate
    set vdd_y [dict get $::sawdem_compdac::tracky rates vdd]
    rect m2 26.5 [expr {$vdd_y - 0.13}] $p2 [expr {$vdd_y + 0.13}]
    if {$vdd_y < 10.5 || $vdd_y > 14.1} {
        rect m2 26.5 [expr {min($vdd_y, 12.0) - 0.13}] 27.0 [expr {max($vdd_y, 12.0) + 0.13}]
    }

    # Ports
    pin rate m3 [expr {$n1 - 1.75}] -1.0 [expr {$n1 - 1.25}] -0.5
    pin a1 m2 0 [expr {$yc + 5.9}] 1.0 [expr {$yc + 6.5}]
    pin a2 m2 0 [expr {$yc - 6.5}] 1.0 [expr {$yc - 5.9}]
    pin env m3 67.0 [expr {$y - 0.4}] 67.8 [expr {$y + 0.4}]
    pin vdd m2 -1.5 [expr {$yc + 0.9}] -0.5 [expr {$yc + 4.5}]
    pin vss m3 24.0 82.0 30.0 83.6
}

# High-pass: five equal capacitor units in a row over the feedback resistor,
# the amplifier and reset switch in one tier below
proc sawdem_core::draw_hpf {} {
    set unit 21
    set feedback {0.35 13.44 125}
    set pair {8 2}
    set load {8 4}
    set tail {6 2}
    set switch_n {1 0.15}
    set switch_p {1 0.35}
    set inverter_n {0.42 0.15}
    set inverter_p {0.84 0.15}

    load sawdem_hpf

    # List the tier: tail, pair ABBABAAB between dummies, reset switch, then loads between dummies
    set rown [list [list n {*}$tail vss ibias tail] {gap 1.3} [list dummy nl {*}$pair] \
        [list nl {*}$pair mirror vref tail] [list nl {*}$pair tail sum hp] \
        [list nl {*}$pair hp sum tail] [list nl {*}$pair tail vref mirror] \
        [list nl {*}$pair hp sum tail] [list nl {*}$pair tail vref mirror] \
        [list nl {*}$pair mirror vref tail] [list nl {*}$pair tail sum hp] \
        [list dummy nl {*}$pair] {gap 1.3} \
        [list n {*}$inverter_n vss hold hold_b] [list nl {*}$switch_n sum hold hp] \
        [list n {*}$inverter_n vss rate rate_b] [list nl {*}$switch_n rf_half rate hp]]
    set rowp [list [list pl {*}$switch_p hp rate_b rf_half] [list p {*}$inverter_p rate_b rate vdd] \
        [list pl {*}$switch_p sum hold_b hp] [list p {*}$inverter_p hold_b hold vdd] \
        {gap 1.3} [list dummy pl {*}$load] [list pl {*}$load mirror mirror vdd] \
        [list pl {*}$load vdd mirror hp] [list dummy pl {*}$load]]

    # Draw the tier with the comparator's row procedures, right of the peak detector's plates
    set n1 37.5
    set n2 [expr {$n1 + [::sawdem_compdac::span $rown] + 3.0}]
    set p1 [expr {$n2 + 1.5}]
    set p2 [expr {$p1 + [::sawdem_compdac::span $rowp] + 3.0}]
    set ::sawdem_compdac::tracky {}
    set ::sawdem_compdac::use {}
    set top [::sawdem_compdac::tier ota 0 {vss tail mirror hp sum vdd hold_b rf_half rate_b} \
        {hold_b hold ibias vref sum mirror rate rate_b} [list [list p $rown $n1 $n2] [list n $rowp $p1 $p2]]]
    ring [expr {$n1 - 1.0}] -1.0 [expr {$p2 + 1.0}] [expr {$top + 1.0}] psub

    # Place the units above the resistor's ring: four inputs with the feedback unit in the middle
    lassign $feedback width_r length count
    set plate [expr {$unit + 1.86}]
    set half [expr {($unit + 0.4) / 2.0}]
    set pitch [expr {$plate + 2.0}]
    set width [expr {5 * $pitch - 2.0}]
    set row [expr {$top + max(16.5, $length / 2.0 + 5.3)}]
    set centres {}
    foreach name {input1 input2 feedback input3 input4} {
        set x [expr {$plate / 2.0 + [llength $centres] * $pitch}]
        device $name cap_mim_m3_1 $x $row w $unit l $unit bconnect 0
        lappend centres $x
    }

    # Join the input bottom plates on a bar below the row
    # The bar must stay 1.34 um from the feedback unit's top plate (capm.11).
    set bar [expr {$row - $half - 1.2}]
    rect m3 0 [expr {$bar - 0.7}] $width $bar
    foreach k {0 1 3 4} {
        set x [lindex $centres $k]
        rect m3 [expr {$x - $plate / 2.0}] $bar [expr {$x + $plate / 2.0}] $row
    }

    # Join the top plates on a bar above the row
    set upper [expr {$row + $half + 0.35}]
    rect m4 0 $upper $width [expr {$upper + 1.5}]
    foreach x $centres {
        rect m4 [expr {$x - 1.0}] [expr {$row + $half - 1.0}] [expr {$x + 1.0}] $upper
    }

    # Bring sum down beside the feedback unit and hp down its bottom-plate strip
    set low [expr {$bar - 1.9}]
    set sum_x [expr {[lindex $centres 1] + $plate / 2.0 + 1.2}]
    rect m4 [expr {$sum_x - 0.3}] $low [expr {$sum_x + 0.3}] $upper
    via via3 $sum_x $low
    set hp_x [expr {[lindex $centres 2] + $plate / 2.0 - 0.26}]
    rect m4 [expr {$hp_x - 0.24}] $low [expr {$hp_x + 0.24}] $row
    via via3 $hp_x $low
    via via2 $hp_x $low

    # Fold the feedback resistor under the row: first segment to hp, last to the top plates
    # The count of segments must stay odd, so the last one ends at the top. Its vias up to
    # the top plates' bar stay 1.34 um from the units (capm.11).
    set middle [expr {$width / 2.0}]
    device resistor res_high_po_0p35 $middle $row w $width_r l $length nx $count
    chain $middle $row $width_r $length $count
    # hp crosses over the segments, clear of the rate tap below them
    lassign [chain_end $middle $row $width_r $length $count 0 bottom] x y
    set over [expr {$row - 4.0}]
    via via1 $x $y 0.26 1.2
    rect m2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$over + 0.25}]
    rect m2 [expr {$x - 0.25}] [expr {$over - 0.25}] [expr {$hp_x + 0.25}] [expr {$over + 0.25}]
    rect m2 [expr {$hp_x - 0.25}] [expr {$low - 0.25}] [expr {$hp_x + 0.25}] [expr {$over + 0.25}]

    # Rate tap between the 86 segments at hp and the rest, down to its column
    set tap_segment 85
    lassign [chain_end $middle $row $width_r $length $count $tap_segment bottom] tap_x tap_y
    set tap_x [expr {$tap_x + ($width_r + 0.48) / 2.0}]
    set tap_y [expr {$tap_y - 0.06}]
    via via1 $tap_x $tap_y 0.26 1.2
    rect m2 [expr {$tap_x - 0.25}] [expr {$low - 0.25}] [expr {$tap_x + 0.25}] $tap_y
    via via2 $tap_x $low
    lassign [chain_end $middle $row $width_r $length $count [expr {$count - 1}] top] x y
    set y2 [expr {$row + $unit / 2.0 + 1.7}]
    via via1 $x $y 0.26 1.2
    rect m2 [expr {$x - 0.25}] [expr {min($y, $y2)}] [expr {$x + 0.25}] [expr {max($y, $y2)}]
    stack $x $y2 2 4

    # Tie the resistor's ring to the tier's
    set ring_y [expr {$row - $length / 2.0 + 0.08 - 2.725}]
    via mcon [expr {$n1 + 1.0}] $ring_y
    rect m1 [expr {$n1 + 0.85}] [expr {$top + 1.0}] [expr {$n1 + 1.15}] $ring_y

    # Join each net's tracks on a column: sum and hp run up to the row, the ports down out
    # The ports other than hp leave right of the comparator's pads, which rise to the
    # channel rows below them. Every column keeps 1 um from those of sum and hp.
    set columns [dict create sum [list $sum_x] hp [list $hp_x] rf_half [list $tap_x]]
    set exits {}
    set x [expr {$n1 + 0.5}]
    foreach net {hp vref ibias vss vdd mirror hold_b hold rate_b rate} {
        set x [expr {$net eq "vref" ? $n1 + 15.0 : $x + 2.0}]
        while {abs($x - $sum_x) < 1.0 || abs($x - $hp_x) < 1.0 || abs($x - $tap_x) < 1.0} {
            set x [expr {$x + 1.0}]
        }
        dict lappend columns $net $x
        if {$net ni {mirror hold_b rate_b}} {
            dict set exits $net $x
        }
    }
    set reach [::sawdem_compdac::tracks $columns]
    dict for {net xs} $columns {
        set ys [lsort -real [dict get $reach $net]]
        foreach x $xs {
            set y1 [expr {[lindex $ys 0] - 0.2}]
            set y2 [expr {[lindex $ys end] + 0.2}]
            if {[dict exists $exits $net] && $x == [dict get $exits $net]} {
                set y1 -2.0
            } elseif {$net in {sum hp rf_half}} {
                set y2 $low
            }
            rect m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
        }
    }
    via via1 [dict get $exits vss] -1.0
    via via2 [dict get $exits vss] -1.0

    # Ports
    dict for {net x} $exits {
        pin $net m3 [expr {$x - 0.25}] -2.0 [expr {$x + 0.25}] -1.5
    }
    pin sum m3 [expr {$sum_x - 0.25}] [expr {$low - 0.25}] [expr {$sum_x + 0.25}] $low
    pin env m3 0 [expr {$bar - 0.7}] 1.0 $bar
    select top cell
    set height [expr {[lindex [box values] 3] * 0.005}]
    return [dict create row $row width $width height $height env [expr {$bar - 0.35}] \
        exits $exits sum [list $sum_x $low]]
}

# Comparator and trim DAC

namespace eval sawdem_compdac {
    # load widths (um), each pair side by side as one finger each, dummies at the row ends
    variable load_w {18 5.4 19 5.4 20 6.8 21 6.8 28 4.6 29 4.6 36 2 37 2}
    variable load_l 4

    # pad centres (um, lower-left corner of the cell at 0 0)
    variable pins {
        vss {1.0 94.675} vdd {3.6 94.675}
        ibias {41.62 94.675} trim0 {44.62 94.675} trim1 {47.62 94.675}
        trim2 {50.62 94.675} trim3 {53.62 94.675} trim4 {56.62 94.675}
        inp {67.62 94.675} inn {70.62 94.675} hold {73.62 94.675}
        hyst_en {76.62 94.675} data {79.62 94.675}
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
    variable scale
    variable count
    set key [list $model $w $l $both]
    if {[dict exists $devs $key]} {
        return [dict get $devs $key]
    }

    # generate away from the layout, then keep only the definition
    set name [dict get {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt} $model]
    set cell [cellname list self]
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
        {n 0.42 0.15 tn hold gain_p} {n 0.42 0.15 tp hold gain_n}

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
        {pl 0.42 0.35 tn hold_b gain_p} {pl 0.42 0.35 tp hold_b gain_n}

    set p2 [expr {$width - 2.6}]
    set p1 [expr {$p2 - [span $rowp] - 3.0}]
    set n2 [expr {$p1 - 1.5}]
    set n1 [expr {$n2 - [span $rown] - 3.0}]
    set y [tier logic $y \
        {vss bit4_b bit3_b bit2_b bit1_b bit0_b hold_b hyst_b stage3 data sink4 sink3 sink2
         sink1 sink0 sink_fixed gain_p hyst_p tp vdd tn hyst_n gain_n} \
        {trim4 trim3 trim2 trim1 trim0 bit4_b bit3_b bit2_b bit1_b bit0_b vdd hold hyst_en
         hold_b hyst_b stage2 stage3} \
        [list [list p $rown $n1 $n2] [list n $rowp $p1 $p2]]]
    set wellx $p1

    # place the input pair ABBABAAB between dummies, tail and second-stage mirror beside it
    set pair {nl 8 2}
    set rown [list {n 4 2 vss ibias tail} {n 4 2 vss ibias tail} {n 4 2 vss ibias tail} {gap 1.3} \
        [list dummy {*}$pair] [list {*}$pair tail inp tp] [list {*}$pair tail inn tn] \
        [list {*}$pair tail inn tn] [list {*}$pair tail inp tp] [list {*}$pair tail inn tn] \
        [list {*}$pair tail inp tp] [list {*}$pair tail inp tp] [list {*}$pair tail inn tn] \
        [list dummy {*}$pair] {gap 1.3} \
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
    foreach {offset net} {-3.5 tp 3.5 tn 7.5 hyst_p 9.5 hyst_n 10.5 gain_p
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
    set ports {inp inn hold hyst_en trim4 trim3 trim2 trim1 trim0 data ibias vdd vss}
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
    set signals {vss vdd vref hold hyst_en trim4 trim3 trim2 trim1 trim0 data ibias rate}

    # Comparator and DAC
    ::sawdem_compdac::draw
    load sawdem_compdac
    select top cell
    set bounds [box values]
    set compdac_width [expr {[lindex $bounds 2] * 0.005}]
    set compdac_height [expr {[lindex $bounds 3] * 0.005}]
    draw_peak
    set hpf [draw_hpf]

    load sawdem_core
    box 0 0 0 0
    getcell sawdem_compdac child 0 0

    # Channel rows above the comparator
    set rows {}
    foreach net $signals {
        dict set rows $net [expr {$compdac_height + 2.0 + 1.2 * [dict size $rows]}]
    }

    # High-pass row level with the peak detector's upper unit, 1.34 um from its plate
    set peak_x 4.0
    set peak_y [expr {[dict get $rows rate] + 3.5}]
    set hpf_x [expr {$peak_x + 33.2}]
    set hpf_y [expr {$peak_y + 68.4 - [dict get $hpf row]}]
    set right [expr {max($hpf_x + [dict get $hpf width], $compdac_width)}]
    set top [expr {max($peak_y + 84.6, $hpf_y + [dict get $hpf height] + 1.0)}]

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

    # Find where each row ends: its last pad or high-pass port
    set inputs {inp vref inn hp}
    set pads {}
    dict for {net pad} $::sawdem_compdac::pins {
        if {[dict exists $inputs $net]} {
            set net [dict get $inputs $net]
        }
        dict set pads $net $pad
    }
    set drops {}
    dict for {net x} [dict get $hpf exits] {
        dict set drops $net [expr {$hpf_x + $x}]
    }
    set peak_rate [expr {$peak_x + 31.5}]
    set ends [dict create vss $right vdd $right rate [expr {$peak_rate + 0.5}]]
    foreach {net x} [concat [dict map {net pad} $pads {lindex $pad 0}] $drops] {
        if {![dict exists $ends $net] || [dict get $ends $net] < $x + 0.5} {
            dict set ends $net [expr {$x + 0.5}]
        }
    }

    # Channel rows, the signals labelled at the left edge
    foreach {net y} $rows {
        set start [expr {$net eq "vss" ? -4.0 : $net eq "vdd" ? -7.0 : -10.0}]
        rect m2 $start [expr {$y - 0.25}] [dict get $ends $net] [expr {$y + 0.25}]
        if {$net in {vss vdd}} {
            via via2 $start $y 0.4 0.3
        } else {
            pin $net m2 -10.0 [expr {$y - 0.25}] -9.0 [expr {$y + 0.25}]
        }
    }

    # Comparator pads up to their rows
    dict for {net pad} $pads {
        if {$net eq "hp"} continue
        lassign $pad x y
        rect m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {[dict get $rows $net] + 0.3}]
        via via2 $x [dict get $rows $net] 0.4 0.3
    }

    # High-pass ports straight down to their rows
    dict for {net x} $drops {
        if {$net eq "hp"} continue
        set row [dict get $rows $net]
        rect m3 [expr {$x - 0.25}] [expr {$row - 0.3}] [expr {$x + 0.25}] [expr {$hpf_y - 1.5}]
        via via2 $x $row 0.4 0.3
    }

    # Peak detector's rate port down to its row
    rect m3 [expr {$peak_rate - 0.25}] [expr {[dict get $rows rate] - 0.3}] [expr {$peak_rate + 0.25}] \
        [expr {$peak_y - 0.5}]
    via via2 $peak_rate [dict get $rows rate] 0.4 0.3

    # Run hp across the channel to the comparator's inverting input, above the rows
    # The crossing is kept short and right of the trim pads, so no trim row passes under it.
    lassign [dict get $pads hp] pad_x pad_y
    set hp_x [dict get $drops hp]
    set level [expr {[dict get $rows ibias] + 1.6}]
    rect m3 [expr {$pad_x - 0.25}] $pad_y [expr {$pad_x + 0.25}] [expr {$level + 0.25}]
    rect m3 [expr {$pad_x - 0.25}] [expr {$level - 0.25}] [expr {$hp_x + 0.25}] \
        [expr {$level + 0.25}]
    rect m3 [expr {$hp_x - 0.25}] [expr {$level - 0.25}] [expr {$hp_x + 0.25}] [expr {$hpf_y - 1.5}]
    pin hp m3 [expr {$pad_x - 0.25}] [expr {$level - 0.25}] [expr {$pad_x + 0.25}] \
        [expr {$level + 0.25}]

    # Summing node, labelled where the high-pass brings it down
    lassign [dict get $hpf sum] x y
    pin sum m3 [expr {$hpf_x + $x - 0.25}] [expr {$hpf_y + $y - 0.25}] \
        [expr {$hpf_x + $x + 0.25}] [expr {$hpf_y + $y}]

    # Peak detector inputs, supply and plates
    set yc 9.6
    foreach {net y} [list a1 [expr {$peak_y + $yc + 6.2}] a2 [expr {$peak_y + $yc - 6.2}]] {
        rect m2 -10.0 [expr {$y - 0.3}] [expr {$peak_x + 1.0}] [expr {$y + 0.3}]
        pin $net m2 -10.0 [expr {$y - 0.3}] -9.0 [expr {$y + 0.3}]
    }
    rect m2 -7.5 [expr {$peak_y + $yc + 0.9}] $peak_x [expr {$peak_y + $yc + 4.5}]
    via via2 -7.0 [expr {$peak_y + $yc + 2.7}] 0.4 3.0
    rect m3 [expr {$peak_x + 2.0}] [expr {$peak_y + 82.0}] [expr {$peak_x + 30.0}] \
        [expr {$top + 5.0}]

    # Envelope up from the peak detector's port to the input plates' bar
    rect m3 [expr {$peak_x + 67.0}] [expr {$peak_y + 36.2}] [expr {$peak_x + 67.8}] \
        [expr {$hpf_y + [dict get $hpf env] + 0.35}]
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
