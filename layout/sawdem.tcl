# sawdem top level

namespace eval sawdem {
    variable blocks {}
    variable cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
}

# Paint one rectangle, in microns
proc sawdem::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a rectangle and label it as a port
proc sawdem::pin {name layer x1 y1 x2 y2} {
    set ports {ac1 ac2 data clk_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic
               trim0_logic hold_logic hyst_en_logic rate_logic tx_logic ibias vdd vss}
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# Paint one contact with its metal pads, centred at x y
proc sawdem::via {kind x y {width 0} {height 0}} {
    # Contact size, lower pad and margin, upper pad and margin
    set sizes {
        mcon {0.17 {} 0 m1 0.105}
        via1 {0.26 m1 0.06 m2 0.06}
        via2 {0.28 m2 0.06 m3 0.11}
        via3 {0.32 m3 0.09 m4 0.09}
    }
    lassign [dict get $sizes $kind] size lower lower_margin upper upper_margin
    set half_x [expr {max($size, $width) / 2.0}]
    set half_y [expr {max($size, $height) / 2.0}]
    foreach {layer margin} [list $lower $lower_margin $upper $upper_margin] {
        if {$layer eq ""} continue
        rect $layer [expr {$x - $half_x - $margin}] [expr {$y - $half_y - $margin}] \
            [expr {$x + $half_x + $margin}] [expr {$y + $half_y + $margin}]
    }
    rect $kind [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Stack contacts from one level to another (0 li, 1 m1, 2 m2, 3 m3, 4 m4)
proc sawdem::stack {x y from to} {
    set kinds {mcon via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds $level] $x $y
    }
}

# Place a block with its bounding box's lower left at x y, flipped if asked
proc sawdem::place {cell x y {flip ""}} {
    variable blocks
    box 0 0 0 0
    getcell $cell child 0 0
    lassign [box values] x1 y1 x2 y2
    if {$flip ne ""} {
        $flip
    }
    move to ${x}um ${y}um
    set bounds [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
    dict set blocks $cell:$x:$y [list $x $y $flip $bounds]
    select clear
    return $cell:$x:$y
}

# Map a point of a placed block into the top cell
proc sawdem::at {block x y} {
    variable blocks
    lassign [dict get $blocks $block] gx gy flip bounds
    lassign $bounds x1 y1 x2 y2
    set tx [expr {$flip eq "sideways" ? $gx + $x2 - $x : $gx + $x - $x1}]
    set ty [expr {$flip eq "upsidedown" ? $gy + $y2 - $y : $gy + $y - $y1}]
    return [list $tx $ty]
}

# Place one standard cell with its origin at x y
proc sawdem::cell {kind x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell sky130_fd_sc_hd__$kind child 0 0
    select clear
}

# Interface row: buffers between taps; returns each buffer's left edge
proc sawdem::row {x y names} {
    set edges {}
    foreach name $names {
        if {$name eq "tap"} {
            cell tapvpwrvgnd_1 $x $y
            set x [expr {$x + 0.46}]
        } else {
            cell buf_2 $x $y
            dict set edges $name $x
            set x [expr {$x + 1.84}]
        }
    }
    return [list $edges $x]
}

# Contacts on a buffer's pin squares: input A and output X
proc sawdem::buffer_pin {edge y which top} {
    set offsets {A {0.23 1.19} X {1.145 1.87}}
    lassign [dict get $offsets $which] dx dy
    set x [expr {$edge + $dx}]
    set y [expr {$y + $dy}]
    stack $x $y 0 $top
    return [list $x $y]
}

# Draw the top cell in the running Magic session
proc sawdem::draw {} {
    variable cells
    foreach block {sawdem_atten sawdem_ref sawdem_clksq sawdem_core sawdem_lmod} {
        gds read ../$block.gds
    }
    gds read $cells
    load sawdem

    # Blocks: attenuators at the bottom and top edges, reference and squarer between them, core on the right
    set atten2 [place sawdem_atten 0 0]
    set atten1 [place sawdem_atten 0 160.5 upsidedown]
    set ref [place sawdem_ref 151.42 63.5 sideways]
    set clksq [place sawdem_clksq 10 80 sideways]
    set core [place sawdem_core 300 0]

    # Load modulators left of the attenuators, pads towards them
    set lmod2 [place sawdem_lmod -106.0 0 sideways]
    set lmod1 [place sawdem_lmod -106.0 150.175 sideways]

    # Supply trunks down the channel, ports at the bottom edge
    set vss_x 256.0
    set vdd_x 259.0
    rect m3 255 0 257 171
    rect m3 258 0 260 166
    pin vss m3 255 0 257 1
    pin vdd m3 258 0 260 1

    # Attenuator supplies onto the trunks
    foreach block [list $atten2 $atten1] {
        lassign [at $block 254 37] x y
        rect m3 253 [expr {$y - 1}] 257 [expr {$y + 1}]
        lassign [at $block 254 44] x y
        rect m2 253 [expr {$y - 2}] 260 [expr {$y + 2}]
        foreach dy {-1.2 0 1.2} {
            via via2 $vdd_x [expr {$y + $dy}]
        }
    }

    # Core rings from the trunks on fourth metal, below its capacitors
    rect m4 255 30 307 32
    rect m4 258 26 304 28
    foreach x [list $vss_x 306] {
        via via3 $x 31 1.2 1.2
    }
    foreach x [list $vdd_x 303] {
        via via3 $x 27 1.2 1.2
    }

    # Reference: vss through its own third metal, the other pins straight out to their columns
    set columns [dict create vss $vss_x vdd $vdd_x ibias 262.0 vbias 263.5 vref 265.0]
    lassign [at $ref -2.5 33.5] x y
    rect m3 [expr {$x - 0.2}] [expr {$y - 1.0}] 255.5 [expr {$y + 1.0}]
    foreach {net y} {vdd 35.0 ibias 35.5 vbias 36.0 vref 36.5} {
        lassign [at $ref -3 $y] x y
        set column [dict get $columns $net]
        set half [expr {$net eq "vdd" ? 0.18 : 0.13}]
        rect m2 $x [expr {$y - $half}] [expr {$column + 0.2}] [expr {$y + $half}]
        via via2 $column $y
        dict set refy $net $y
    }

    # Attenuator bias from its column to both blocks
    set vbias_ends {}
    foreach block [list $atten2 $atten1] {
        lassign [at $block 246 -6.5] x y
        rect m2 251 [expr {$y - 0.5}] [expr {[dict get $columns vbias] + 0.25}] [expr {$y + 0.5}]
        via via2 [dict get $columns vbias] $y
        lappend vbias_ends $y
    }
    set x [dict get $columns vbias]
    rect m3 [expr {$x - 0.25}] [lindex $vbias_ends 0] [expr {$x + 0.25}] [lindex $vbias_ends 1]

    # Core pins on second metal, local heights
    set core_pins {vref 100.075 hold 101.275 hyst_en 102.475 trim4 103.675 trim3 104.875
                   trim2 106.075 trim1 107.275 trim0 108.475 data 109.675 ibias 110.875
                   rate 112.075 a2 118.975 a1 131.375}
    set pins {}
    foreach {net y} $core_pins {
        dict set pins $net [lindex [at $core -10 $y] 1]
    }

    # Interface buffers in one row below the channel, taps between pairs
    set row_y 20.0
    lassign [row 266.0 $row_y {tap hold hyst_en tap trim4 trim3 tap trim2 trim1 tap trim0 comp tap \
        rate tx tap}] edges row_end
    rect m1 255.6 [expr {$row_y - 0.24}] 266.0 [expr {$row_y + 0.24}]
    rect m1 258.6 [expr {$row_y + 2.48}] 266.0 [expr {$row_y + 2.96}]
    stack $vss_x $row_y 1 3
    stack $vdd_x [expr {$row_y + 2.72}] 1 3

    # Logic inputs down to the bottom edge, buffered controls up to the core
    foreach net {hold hyst_en trim4 trim3 trim2 trim1 trim0 rate tx} {
        set edge [dict get $edges $net]
        lassign [buffer_pin $edge $row_y A 2] x y
        rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $y
        pin ${net}_logic m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1
        lassign [buffer_pin $edge $row_y X 3] x y
        dict set columns $net $x
        dict set outputs $net [list $x $y]
    }

    # Comparator output down through its buffer, and out as data
    set edge [dict get $edges comp]
    lassign [buffer_pin $edge $row_y X 2] x y
    rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $y
    pin comp_logic m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1
    lassign [buffer_pin $edge $row_y A 3] x y
    dict set columns data $x
    rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $y
    pin data m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1

    # Columns to the core pins, rows on second metal
    foreach net {vref hold hyst_en trim4 trim3 trim2 trim1 trim0 data ibias rate} {
        set x [dict get $columns $net]
        set y [dict get $pins $net]
        set low [expr {$net eq "vref" ? [dict get $refy vref] : $net eq "ibias" ? 0.25 : $row_y + 1.87}]
        if {$net eq "data"} {set low [expr {$row_y + 1.19}]}
        rect m3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        via via2 $x $y
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.25}] 300.5 [expr {$y + 0.25}]
    }
    set x [dict get $columns ibias]
    pin ibias m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1

    # Clock buffer beside the squarer, fed from its clock column on fourth metal
    set clk_y 116.0
    lassign [row 1.0 $clk_y {tap clk}] clk_edges
    set edge [dict get $clk_edges clk]
    lassign [buffer_pin $edge $clk_y A 4] ax ay
    # The squarer's clock column is narrower than a standard pad, so it is carried out of the
    # block at its own width and the contact is made above the block.
    lassign [at $clksq 88.0 14.5] cx cy
    set cy [expr {$cy + 3.5}]
    rect m3 [expr {$cx - 0.225}] [expr {$cy - 3.9}] [expr {$cx + 0.225}] [expr {$cy + 0.4}]
    rect via3 [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
    rect m4 [expr {$cx - 0.25}] [expr {$cy - 0.25}] [expr {$cx + 0.25}] [expr {$cy + 0.25}]
    rect m4 [expr {$cx - 0.25}] $cy [expr {$cx + 0.25}] [expr {$ay + 0.25}]
    rect m4 [expr {$ax - 0.25}] [expr {$ay - 0.25}] [expr {$cx + 0.25}] [expr {$ay + 0.25}]
    # The clock leaves on first metal under the modulators' wiring, out to the left edge
    lassign [buffer_pin $edge $clk_y X 2] x y
    rect m2 0 [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
    via via1 0.3 $y
    rect m1 -108.5 [expr {$y - 0.2}] 0.3 [expr {$y + 0.2}]
    via via1 -108.1 $y
    pin clk_logic m2 -108.5 [expr {$y - 0.2}] -107.7 [expr {$y + 0.2}]

    # Squarer and clock buffer supplies: second metal from the trunks under the band
    rect m2 6.3 56.8 257 57.8
    rect m2 8.3 59.8 260 60.8
    via via2 $vss_x 57.3
    via via2 $vdd_x 60.3
    rect m2 6.3 56.8 6.7 [expr {$clk_y + 0.2}]
    rect m2 8.3 59.8 8.7 [expr {$clk_y + 2.92}]
    rect m1 3.3 [expr {$clk_y - 0.24}] 6.9 [expr {$clk_y + 0.24}]
    rect m1 3.3 [expr {$clk_y + 2.48}] 8.9 [expr {$clk_y + 2.96}]
    via via1 6.5 $clk_y
    via via1 8.5 [expr {$clk_y + 2.72}]
    lassign [at $clksq 90.5 0.5] x y
    rect m1 6.3 [expr {$y - 0.25}] 10.6 [expr {$y + 0.25}]
    via via1 6.5 $y
    lassign [at $clksq 90.5 16.6] x y
    rect m1 8.3 [expr {$y - 0.2}] 10.6 [expr {$y + 0.2}]
    via via1 8.5 $y

    # Pads at the top and bottom edges
    lassign [at $atten1 74 -8] x y
    pin ac1 m3 72 [expr {$y - 1}] 76 $y
    lassign [at $atten2 74 -8] x y
    pin ac2 m3 72 $y 76 [expr {$y + 1}]

    # Modulator pads along the edges to the attenuators' pads
    # The pad wires keep 4 um from the attenuators' capacitors.
    foreach {block tab_y edge_y} [list $lmod2 [lindex [at $atten2 74 -8] 1] 2.75 \
        $lmod1 [lindex [at $atten1 74 -8] 1] 212.75] {
        lassign [at $block -35.0 0.0] px py
        via via3 $px $py 0.6 1.2
        rect m3 [expr {$px - 0.6}] [expr {$py - 1.0}] -2.0 [expr {$py + 1.0}]
        rect m3 -4.0 [expr {min($py, $edge_y) - 1.0}] -2.0 [expr {max($py, $edge_y) + 1.0}]
        rect m3 -4.0 [expr {$edge_y - 1.25}] 72.5 [expr {$edge_y + 1.25}]
    }

    # Modulator vss: a fourth-metal strap along the bottom edge to the vss trunk
    lassign [at $lmod2 58.0 -32.5] x2 y2
    lassign [at $lmod1 58.0 -32.5] x1 y1
    rect m4 [expr {$x2 - 1.0}] 0.3 257.0 2.8
    via via3 $x2 [expr {$y2 + 0.5}] 0.4 0.6
    via via3 $vss_x 1.55 1.2 1.2
    rect m3 [expr {$x1 - 0.3}] 139.5 [expr {$x1 + 0.3}] $y1
    via via3 $x1 140.0 0.4 0.6
    rect m4 [expr {$x1 - 1.0}] 139.0 -7.0 141.0
    rect m4 -9.0 0.3 -7.0 141.0

    # Modulator tx: from the buffer up beside the row, along under the reference, down the left channel
    lassign [dict get $outputs tx] bx by
    rect m3 [expr {$bx - 0.25}] $by [expr {$bx + 0.25}] 62.75
    via via2 $bx 62.5
    rect m2 12.0 62.3 [expr {$bx + 0.2}] 62.7
    via via2 12.0 62.5
    rect m3 -5.5 62.25 12.25 62.75
    via via2 -5.25 62.5
    lassign [at $lmod2 54.0 -32.6] tx2 ty2
    lassign [at $lmod1 54.0 -32.6] tx1 ty1
    rect m2 -5.5 [expr {$ty2 - 0.3}] -5.0 146.3
    rect m2 [expr {$tx2 - 0.3}] [expr {$ty2 - 0.3}] -5.0 [expr {$ty2 + 0.3}]
    rect m2 [expr {$tx1 - 0.3}] 145.7 -5.0 146.3
    rect m2 [expr {$tx1 - 0.3}] 145.7 [expr {$tx1 + 0.3}] $ty1

    # Modulator vdd: a column beyond their left edges to the squarer's vdd on second metal
    set vdd_ys {}
    foreach block [list $lmod2 $lmod1] {
        lassign [at $block 58.5 32.5] x y
        via via1 [expr {$x - 0.5}] $y
        via via2 [expr {$x - 0.5}] $y
        rect m3 -108.5 [expr {$y - 0.3}] [expr {$x - 0.3}] [expr {$y + 0.3}]
        lappend vdd_ys $y
    }
    rect m3 -108.5 [lindex $vdd_ys 0] -107.5 [lindex $vdd_ys 1]
    rect m3 -108.5 67.7 8.7 68.3
    via via2 8.5 68.0

    # a2: from the lower attenuator's output to the squarer's dummy, then over the reference to the core
    # The pad signals keep to fourth metal and cross only supplies and the attenuator bias.
    set a2_y [lindex [at $atten2 0 33] 1]
    lassign [at $clksq -1 -1.7] dx dy
    rect m4 110 [expr {$a2_y - 0.5}] 111 140.5
    rect m4 [expr {$dx - 1}] [expr {$dy - 0.5}] 111 [expr {$dy + 0.5}]
    rect m4 110 139.5 268.5 140.5
    rect m4 267.5 [expr {[dict get $pins a2] - 0.3}] 268.5 140.5
    stack 268 [dict get $pins a2] 2 3
    stack 268 [dict get $pins a2] 3 4
    rect m2 267.8 [expr {[dict get $pins a2] - 0.3}] 300.5 [expr {[dict get $pins a2] + 0.3}]

    # a1: from the upper attenuator's output to the squarer's input, and on to the core
    set a1_y [lindex [at $atten1 0 33] 1]
    lassign [at $clksq -1 1.7] ix iy
    rect m4 105 [expr {$iy - 0.5}] 106 [expr {$a1_y + 0.5}]
    rect m4 [expr {$ix - 1}] [expr {$iy - 0.5}] 106 [expr {$iy + 0.5}]
    rect m4 249 149.5 250 [expr {$a1_y + 0.5}]
    rect m4 249 149.5 272.5 150.5
    rect m4 271.5 [expr {[dict get $pins a1] - 0.3}] 272.5 150.5
    stack 272 [dict get $pins a1] 2 3
    stack 272 [dict get $pins a1] 3 4
    rect m2 271.8 [expr {[dict get $pins a1] - 0.3}] 300.5 [expr {[dict get $pins a1] + 0.3}]

    # Shield over hp, from the comparator's pad to the high-pass, tied to the core's vss ring
    # It stops 1 um short of the core's capacitors, which take the fourth metal above.
    lassign [at $core 69.4 95.5] x1 y1
    lassign [at $core 78.4 131.5] x2 y2
    rect m4 $x1 $y1 $x2 $y2
    lassign [at $core -4 104] x y
    rect m4 [expr {$x - 0.5}] [expr {$y - 1}] $x1 [expr {$y + 1}]
    via via3 $x $y 1.0 1.0
}

# Draw everything and write the layout into the current folder
proc sawdem::main {} {
    draw
    load sawdem
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    puts [format "sawdem: drawn %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    gds write sawdem.gds

    # Abstract for the level above: pins, and the rest hidden under obstructions
    lef write sawdem.lef -hide
}

if {[catch sawdem::main message]} {
    puts stderr "sawdem: $::errorInfo"
    quit -noprompt
}
quit -noprompt
