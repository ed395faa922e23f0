# sawdem comparator and trim DAC

namespace eval sawdem_compdac {
    # load widths (um), each drawn as load_units parallel halves placed ABBA
    variable load_w {18 5.4 19 5.4 20 6.7 21 6.7 28 4.6 29 4.6 36 2 37 2}
    variable load_units 2
    variable load_l 4

    # pad centres (um, lower-left corner of the cell at 0 0)
    variable pins {
        vss {1.0 99.175} vdd {3.6 99.175}
        ibias {70.2 99.175} trim0 {73.2 99.175} trim1 {76.2 99.175}
        trim2 {79.2 99.175} trim3 {82.2 99.175} trim4 {85.2 99.175}
        vref {96.2 99.175} hp {99.2 99.175} hold {102.2 99.175}
        hyst_en {105.2 99.175} data {108.2 99.175}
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
# dummy stacks; devices of a stack share diffusion, so the array has no inner wiring
proc sawdem_compdac::dac {} {
    variable width
    variable sinkx
    variable dacy
    set d [device n 1 14 1]
    set half [expr {[dict get $d l] / 2.0}]
    set pitch [expr {2 * $half + 0.29}]

    # place columns of devices: dummy stack and stack A, sink columns, stack B and dummy stack
    set c {}
    for {set i 0} {$i < 6} {incr i} {
        lappend c [expr {1.3 + $half + 0.29 + $i * $pitch}]
    }
    set edge [expr {[lindex $c 5] + $half + 0.26}]
    set sinkx {}
    foreach net {sink4 sink3 sink2 sink1 sink0 sink_fixed} {
        dict set sinkx $net [expr {$edge + 0.9 + [dict size $sinkx]}]
    }
    set start [expr {[dict get $sinkx sink_fixed] + 0.9 + $half + 0.26}]
    for {set i 0} {$i < 6} {incr i} {
        lappend c [expr {$start + $i * $pitch}]
    }
    set width [expr {[lindex $c 11] + $half + 0.29 + 1.3}]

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
        rect metal1 0.25 [expr {$y - 0.89}] [expr {[lindex $c 2] + $half + 0.03}] [expr {$y + 0.89}]
        rect metal1 [expr {[lindex $c 9] - $half - 0.03}] [expr {$y - 0.89}] \
            [expr {$width - 0.25}] [expr {$y + 0.89}]

        # jog the sinks to their columns, stack A above the row centre and stack B below it
        lassign [lindex $rows [expr {$r - 1}]] neta netb
        set xa [dict get $sinkx $neta]
        set xb [dict get $sinkx $netb]
        rect metal1 [expr {[lindex $c 5] + $half + 0.03}] [expr {$y + 0.2}] [expr {$xa + 0.13}] [expr {$y + 0.46}]
        rect metal1 [expr {$xb - 0.13}] [expr {$y - 0.46}] [expr {[lindex $c 6] - $half - 0.03}] [expr {$y - 0.2}]
        foreach {x yv net} [list $xa [expr {$y + 0.33}] $neta $xb [expr {$y - 0.33}] $netb] {
            via1 $x $yv
            via2 $x $yv
            dict lappend dacy $net $yv
        }

        # join the gates of active rows by bars and the ibias straps
        if {$r < 16 && $r != 8} {
            set ya [expr {$y + 0.66}]
            set yb [expr {[lindex $ys [expr {$r + 1}]] - 0.66}]
            foreach {first last} {3 5 6 8} {
                rect metal1 [expr {[lindex $c $first] - $half + 0.02}] $ya \
                    [expr {[lindex $c $last] + $half - 0.02}] $yb
            }
            via1 [lindex $c 4] [expr {($ya + $yb) / 2.0}]
            via1 [lindex $c 7] [expr {($ya + $yb) / 2.0}]
        }
    }
    set height [expr {[lindex $ys 17] + [dict get $d w] / 2.0 + 0.44 + 1.3}]
    ring p 0 0 $width $height

    # run the ibias straps up to the bus above the ring
    variable tracky
    variable use
    set bus [expr {$height + 0.6}]
    dict set tracky dac ibias $bus
    foreach i {4 7} {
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
    variable load_units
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
    set pair {nl 10 1}
    set rown [list {n 4 2 vss ibias tail} {n 4 2 vss ibias tail} {n 4 2 vss ibias tail} {gap 1.3} \
        [list dummy {*}$pair] [list {*}$pair tail inp tp] [list {*}$pair tail inn tn] \
        [list {*}$pair tail inn tn] [list {*}$pair tail inp tp] [list dummy {*}$pair] {gap 1.3} \
        {n 2 2 vss mirror mirror} {n 2 2 vss mirror stage2}]

    # place the loads, each pair ABBA, dummies at the ends
    set nets {18 {tp tp} 19 {tn tn} 20 {hyst_p tp} 21 {hyst_n tn} 28 {gain_p tp}
              29 {gain_n tn} 36 {tn mirror} 37 {tp stage2}}
    set rowp {}
    foreach {a b} {36 37 18 19 20 21 28 29} {
        for {set j 0} {$j < $load_units} {incr j} {
            set order [expr {$j % 2 ? [list $b $a] : [list $a $b]}]
            foreach m $order {
                set w [expr {[dict get $load_w $m] / $load_units}]
                if {[llength $rowp] == 0} {
                    lappend rowp [list dummy pl $w $load_l]
                }
                lassign [dict get $nets $m] gate drain
                lappend rowp [list pl $w $load_l vdd $gate $drain]
            }
        }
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
