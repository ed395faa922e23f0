# sawdem attenuator layout

namespace eval sawdem_atten {
    # MIM row: dummy, C2A, C1A, C2B, C1B, C2C, dummy, centred on one line
    variable units {dummy 30 C2A 28.9 C1A 30 C2B 28.9 C1B 30 C2C 28.9 dummy 30}
    variable pitch 34.0
    variable row_y 15.2
}

# Fill a box given in microns
proc sawdem_atten::box_paint {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Fill a box and make it a labelled port
proc sawdem_atten::port_paint {name layer x1 y1 x2 y2} {
    box_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Generate a kit device and centre its outline on x y
proc sawdem_atten::place {name kind x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set left [expr {$x - ($x2 - $x1) * 0.0025}]
    set bottom [expr {$y - ($y2 - $y1) * 0.0025}]
    move to ${left}um ${bottom}um
    select clear
}

# Cut one via with its landing pads, centred on x y
proc sawdem_atten::cut {kind x y {width 0} {height 0}} {
    set rules {
        mcon {0.17 li 0.0 m1 0.06}
        via1 {0.26 m1 0.06 m2 0.06}
        via2 {0.28 m2 0.06 m3 0.11}
        via3 {0.32 m3 0.09 m4 0.09}
    }
    lassign [dict get $rules $kind] size below below_margin above above_margin
    set half_w [expr {max($size, $width) / 2.0}]
    set half_h [expr {max($size, $height) / 2.0}]
    box_paint $below [expr {$x - $half_w - $below_margin}] [expr {$y - $half_h - $below_margin}] \
        [expr {$x + $half_w + $below_margin}] [expr {$y + $half_h + $below_margin}]
    box_paint $above [expr {$x - $half_w - $above_margin}] [expr {$y - $half_h - $above_margin}] \
        [expr {$x + $half_w + $above_margin}] [expr {$y + $half_h + $above_margin}]
    box_paint $kind [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Climb from second metal to fourth at x y
proc sawdem_atten::climb {x y} {
    cut via2 $x $y
    cut via3 $x $y
}

# Draw a vertical wire on one layer
proc sawdem_atten::wire {layer x from to {width 0.4}} {
    set half [expr {$width / 2.0}]
    box_paint $layer [expr {$x - $half}] [expr {min($from, $to)}] [expr {$x + $half}] [expr {max($from, $to)}]
}

# Place a folded poly resistor: segments joined in series on first metal,
# the free ends returned as {x y} pairs, first segment's bottom end first
proc sawdem_atten::resistor {name x y length count} {
    place $name res_high_po_0p35 $x $y w 0.35 l $length nx $count
    set spacing 0.83
    set head [expr {$length / 2.0 + 1.0}]
    set segments {}
    for {set i 0} {$i < $count} {incr i} {
        lappend segments [expr {$x + ($i - ($count - 1) / 2.0) * $spacing}]
    }

    # Join neighbours, alternately at the top and the bottom
    for {set i 0} {$i < $count - 1} {incr i} {
        set sign [expr {$i % 2 == 0 ? 1 : -1}]
        set near [expr {$y + $sign * ($length / 2.0 + 0.2)}]
        set far [expr {$y + $sign * ($length / 2.0 + 1.8)}]
        box_paint m1 [expr {[lindex $segments $i] - 0.125}] [expr {min($near, $far)}] \
            [expr {[lindex $segments [expr {$i + 1}]] + 0.125}] [expr {max($near, $far)}]
    }
    set last_sign [expr {$count % 2 == 0 ? -1 : 1}]
    set ends [list [list [lindex $segments 0] [expr {$y - $head}]] \
        [list [lindex $segments end] [expr {$y + $last_sign * $head}]]]

    # Bring both ends up to second metal
    foreach end $ends {
        lassign $end end_x end_y
        cut via1 $end_x $end_y 0.26 1.2
    }

    # Tie the guard ring's left side to first metal
    set ring_x [expr {$x - (($count - 1) * 0.415 + 0.74)}]
    box_paint mcon [expr {$ring_x - 0.085}] [expr {$y - $length / 2.0}] \
        [expr {$ring_x + 0.085}] [expr {$y + $length / 2.0}]
    box_paint m1 [expr {$ring_x - 0.145}] [expr {$y - $length / 2.0 - 0.1}] \
        [expr {$ring_x + 0.145}] [expr {$y + $length / 2.0 + 0.1}]
    return [list $ends $ring_x]
}

# Place a grounded-gate clamp: gate, source and guard ring on one net,
# returned as the first-metal points of that net and of the drain
proc sawdem_atten::clamp {name kind x y} {
    place $name $kind $x $y w 1 l 0.5 nf 1 guard 1
    set gate_top [expr {$kind eq "pfet_g5v0d10v5" ? 0.935 : 0.89}]
    set gate_bottom [expr {$gate_top - 0.23}]

    # Join source, upper gate contact and ring side on first metal
    box_paint m1 [expr {$x - 1.2}] [expr {$y - 0.5}] [expr {$x - 0.28}] [expr {$y + $gate_top}]
    box_paint m1 [expr {$x - 1.2}] [expr {$y + $gate_bottom}] [expr {$x + 0.23}] [expr {$y + $gate_top}]
    box_paint mcon [expr {$x - 1.15}] [expr {$y - 0.4}] [expr {$x - 0.98}] [expr {$y + 0.4}]
    cut via1 [expr {$x - 0.75}] [expr {$y + 0.1}]

    # Widen the drain strip for its via
    box_paint m1 [expr {$x + 0.28}] [expr {$y - 0.5}] [expr {$x + 0.7}] [expr {$y + 0.5}]
    cut via1 [expr {$x + 0.49}] [expr {$y - 0.2}]
    return [list [list [expr {$x - 0.75}] [expr {$y + 0.1}]] [list [expr {$x + 0.49}] [expr {$y - 0.2}]]]
}

# Capacitor row with its plate stubs and buses
proc sawdem_atten::draw_row {} {
    variable units
    variable pitch
    variable row_y

    set out_bus {32.0 34.0}
    set vss_bus {36.0 38.0}
    set mid_bus {-4.5 -2.5}
    set index 0
    set centres {}
    foreach {role length} $units {
        set x [expr {16.0 + $pitch * $index}]
        dict set centres $role $x
        incr index
        set name [expr {$role eq "dummy" ? "dummy$index" : $role}]
        place $name cap_mim_m3_1 $x $row_y w 30 l $length

        # Plate edges: bottom plate on third metal, top plate and bottom strap on fourth
        set plate_top [expr {$row_y + $length / 2.0 - 0.2}]
        set plate_bottom [expr {$row_y - $length / 2.0 + 0.2}]
        set third_top [expr {$row_y + $length / 2.0 + 0.2}]
        set strap_top [expr {$row_y + $length / 2.0 + 0.14}]
        set strap_left [expr {$x + 15.43}]
        set strap_right [expr {$x + 15.91}]

        switch $role {
            dummy {
                # Short both plates and tie them to vss
                box_paint m4 [expr {$x - 6.0}] [expr {$plate_top - 0.3}] [expr {$x + 4.0}] 31.4
                box_paint m4 $strap_left [expr {$strap_top - 0.3}] $strap_right 31.4
                box_paint m4 [expr {$x - 6.0}] 30.6 $strap_right 31.4
                box_paint m3 [expr {$x + 6.0}] [expr {$third_top - 0.3}] [expr {$x + 12.0}] [lindex $vss_bus 1]
            }
            C2A - C2B - C2C {
                box_paint m4 [expr {$x - 6.0}] [expr {$plate_top - 0.3}] [expr {$x + 4.0}] [lindex $out_bus 1]
                box_paint m3 [expr {$x + 6.0}] [expr {$third_top - 0.3}] [expr {$x + 12.0}] [lindex $vss_bus 1]
            }
            C1A {
                # Pad leaves straight down, well clear of every other net
                box_paint m4 [expr {$x - 2.0}] [lindex $mid_bus 0] [expr {$x + 8.0}] [expr {$plate_bottom + 0.3}]
                port_paint pad m3 [expr {$x - 12.0}] -8.0 [expr {$x - 8.0}] -7.0
                box_paint m3 [expr {$x - 12.0}] -8.0 [expr {$x - 8.0}] [expr {$plate_bottom + 0.1}]
            }
            C1B {
                box_paint m4 [expr {$x - 2.0}] [lindex $mid_bus 0] [expr {$x + 8.0}] [expr {$plate_bottom + 0.3}]
                box_paint m4 $strap_left [expr {$strap_top - 0.3}] $strap_right [lindex $out_bus 1]
            }
        }
    }
    return $centres
}

# Attenuator: MIM row, resistors and clamps in a column at its right end
proc sawdem_atten::draw {} {
    load sawdem_atten
    set centres [draw_row]

    # Column positions
    set r1_x 243.0
    set r2_x 250.0
    set resistor_y 15.2
    set clamp_y 41.5
    set nmos_x 242.0
    set pmos_x 252.0
    set right 254.0

    # Buses: out and mid on fourth metal, vss on third, vbias and vdd on second
    set out_left [expr {[dict get $centres C2A] - 6.0}]
    box_paint m4 $out_left 32.0 [expr {$pmos_x + 0.8}] 34.0
    box_paint m4 [expr {[dict get $centres C1A] - 2.0}] -4.5 [expr {$r1_x - 2.4}] -2.5
    box_paint m3 0.0 36.0 $right 38.0
    box_paint m2 [expr {$r1_x - 3.5}] -7.0 [expr {$r2_x + 2.0}] -6.0
    box_paint m2 [expr {$nmos_x - 2.0}] 45.5 $right 46.5

    # R1 from mid to vbias, R2 from out to vbias, 25 um segments
    lassign [resistor R1 $r1_x $resistor_y 25 8] r1_ends r1_ring
    lassign [resistor R2 $r2_x $resistor_y 16.67 3] r2_ends r2_ring
    lassign [lindex $r1_ends 0] x y
    wire m2 $x $y -3.5
    climb $x -3.5
    lassign [lindex $r1_ends 1] x y
    wire m2 $x $y -6.5
    lassign [lindex $r2_ends 0] x y
    wire m2 $x $y -6.5
    lassign [lindex $r2_ends 1] x y
    wire m2 $x $y 33.0
    climb $x 33.0

    # Resistor rings up to the vss bus
    foreach ring_x [list $r1_ring $r2_ring] {
        wire m1 $ring_x [expr {$resistor_y}] 37.0 0.29
        cut via1 $ring_x 37.0
        cut via2 $ring_x 37.0
    }

    # Clamps: NMOS to vss, PMOS to vdd, drains down to the out bus
    lassign [clamp M1 nfet_g5v0d10v5 $nmos_x $clamp_y] tie drain
    lassign $tie x y
    wire m2 $x $y 37.0
    cut via2 $x 37.0
    lassign $drain x y
    wire m2 $x $y 33.0
    climb $x 33.0
    lassign [clamp M2 pfet_g5v0d10v5 $pmos_x $clamp_y] tie drain
    lassign $tie x y
    wire m2 $x $y 46.0
    lassign $drain x y
    wire m2 $x $y 33.0
    climb $x 33.0

    # Ports, and the series node named for probes
    port_paint out m4 $out_left 32.0 [expr {$out_left + 2.0}] 34.0
    port_paint vss m3 0.0 36.0 2.0 38.0
    port_paint vbias m2 [expr {$r1_x - 3.5}] -7.0 [expr {$r1_x - 2.5}] -6.0
    port_paint vdd m2 [expr {$right - 1.0}] 45.5 $right 46.5
    box [expr {[dict get $centres C1A] + 2.0}]um -4.0um [expr {[dict get $centres C1A] + 2.0}]um -4.0um
    label mid c m4
}

# Draw the cell and write its stream into the current folder
proc sawdem_atten::main {} {
    draw
    load sawdem_atten
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    puts [format "sawdem_atten: drawn %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    writeall force
    gds write sawdem_atten.gds
}

if {[catch sawdem_atten::main message]} {
    puts stderr "sawdem_atten: $::errorInfo"
}
quit -noprompt
