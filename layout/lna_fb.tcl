source layout/shapes.tcl

namespace eval lna_fb {
    namespace path ::shapes
    variable pitch 1.17          ;# res_high_po_0p69 units side by side
    variable units 52            ;# slots on each side of the centre line
    variable head_in 4.695       ;# metal1 of each head, from the unit's middle
    variable head_out 6.8
    variable track 8.0           ;# link tracks above and below the heads
    variable strip {8.55 9.35}   ;# vss strip across the top
    variable cross {8.9 9.7}     ;# fb_a and fb_b change sides here
    variable port_x {3.0 1.8}    ;# out and fb ports either side of the centre line
    variable top 11.0
}

proc lna_fb::slot_x {side k} {
    variable pitch
    set x [expr {($k + 0.5) * $pitch}]
    return [expr {$side eq "L" ? -$x : $x}]
}

# VIAS

proc lna_fb::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
}

proc lna_fb::via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc lna_fb::via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Head of a unit up to metal3, clear of the link tracks
proc lna_fb::stack {x sign} {
    via1 $x [expr {$sign * 5.2}]
    rect m2 [expr {$x - 0.15}] [expr {$sign * 5.0}] [expr {$x + 0.15}] [expr {$sign * 6.1}]
    via2 $x [expr {$sign * 5.85}]
}

# One link of a chain: metal1 straight off the heads, metal2 through a via
proc lna_fb::link {layer x1 x2 sign} {
    variable track
    set y [expr {$sign * $track}]
    foreach x [list $x1 $x2] {
        if {$layer eq "m2"} {
            via1 $x [expr {$sign * 6.2}]
            rect m2 [expr {$x - 0.15}] [expr {$sign * 6.2}] [expr {$x + 0.15}] $y
        } else {
            rect m1 [expr {$x - 0.15}] [expr {$sign * 6.5}] [expr {$x + 0.15}] $y
        }
    }
    rect $layer [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

proc lna_fb::draw_chain {slots top_layer bottom_layer} {
    set count [llength $slots]
    for {set j 1} {$j < $count} {incr j} {
        set x1 [eval slot_x [lindex $slots [expr {$j - 1}]]]
        set x2 [eval slot_x [lindex $slots $j]]
        if {$j % 2} {
            link $top_layer $x1 $x2 1
        } else {
            link $bottom_layer $x1 $x2 -1
        }
    }
}

proc draw_lna_fb {} {
    namespace upvar lna_fb pitch pitch units units head_in head_in head_out head_out \
        track track strip strip cross cross port_x port_x top top

    # UNITS
    # 2 x 52 units in one guard ring; R2 in the middle pair, R1a and R1b
    # interleaved outwards, two dummies at each end
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
        [list l 9.5 nx [expr {2 * $units}]]]

    set ring_out [expr {($units - 0.5) * $pitch + 0.345 + 0.48 + 0.17}]
    set ring_in [expr {$ring_out - 0.17}]
    set edge [expr {$ring_out + 0.03}]

    # CHAINS
    # R1a takes the sides L L R L R in slots 1 to 5 and L R R L in every group
    # of four from slot 6 out, R1b the mirror image. R1a has 25 units on the
    # left against 24 on the right, and this order still puts its centroid
    # within 0.01 pitch of the centre line. Each chain runs inwards along its
    # left slots from L49 and out along its right ones to R48, so no two links
    # on one track overlap. Links alternate top and bottom, and each chain
    # takes metal1 on one side and metal2 on the other so that both see the
    # same wiring.
    set sides {L L R L R}
    for {set k 6} {$k <= 49} {incr k 4} {
        lappend sides L R R L
    }
    set left {}
    set right {}
    set k 0
    foreach side $sides {
        incr k
        if {$side eq "L"} {
            set left [linsert $left 0 $k]
        } else {
            lappend right $k
        }
    }
    set chain_a {}
    set chain_b {}
    foreach k $left {
        lappend chain_a [list L $k]
        lappend chain_b [list R $k]
    }
    foreach k $right {
        lappend chain_a [list R $k]
        lappend chain_b [list L $k]
    }
    lna_fb::draw_chain $chain_a m1 m2
    lna_fb::draw_chain $chain_b m2 m1

    # R2
    set x_l0 [lna_fb::slot_x L 0]
    set x_r0 [lna_fb::slot_x R 0]
    shapes::rect m1 [expr {$x_l0 - 0.295}] -$head_out [expr {$x_r0 + 0.295}] -$head_in

    # FEEDBACK NODES
    # fb_a is the top of R2's right unit and fb_b of its left one; each takes
    # the far end of its R1 along metal3 and then crosses to its own side.
    set y1 [lindex $cross 0]
    set y2 [lindex $cross 1]
    set fb_x [lindex $port_x 1]
    foreach {side far x_r2 y_cross x_port} [list \
            R 48 $x_r0 $y1 -$fb_x \
            L 48 $x_l0 $y2 $fb_x] {
        set x_far [lna_fb::slot_x $side $far]
        lna_fb::stack $x_far 1
        lna_fb::stack $x_r2 1
        shapes::rect m3 [expr {$x_far - 0.17}] 5.68 [expr {$x_far + 0.17}] [expr {$track + 0.17}]
        shapes::rect m3 [expr {min($x_far, $x_r2) - 0.17}] [expr {$track - 0.17}] \
            [expr {max($x_far, $x_r2) + 0.17}] [expr {$track + 0.17}]
        shapes::rect m3 [expr {$x_r2 - 0.17}] 5.68 [expr {$x_r2 + 0.17}] $y_cross
        lna_fb::via2 $x_r2 $y_cross
        shapes::rect m2 [expr {min($x_r2, $x_port) - 0.23}] [expr {$y_cross - 0.19}] \
            [expr {max($x_r2, $x_port) + 0.23}] [expr {$y_cross + 0.19}]
        lna_fb::via2 $x_port $y_cross
        shapes::rect m3 [expr {$x_port - 0.17}] $y_cross [expr {$x_port + 0.17}] $top
    }

    # OUTPUTS
    # The far bottom ends of R1a and R1b come back under the string on metal3
    # and rise to the top on metal4.
    set out_x [lindex $port_x 0]
    foreach {side x_port} [list L -$out_x R $out_x] {
        set x_far [lna_fb::slot_x $side 49]
        lna_fb::stack $x_far -1
        shapes::rect m3 [expr {$x_far - 0.17}] -5.68 [expr {$x_far + 0.17}] -[expr {$track - 0.17}]
        shapes::rect m3 [expr {min($x_far, $x_port) - 0.17}] -[expr {$track - 0.17}] \
            [expr {max($x_far, $x_port) + 0.17}] -[expr {$track + 0.17}]
        lna_fb::via3 $x_port -$track
        shapes::rect m4 [expr {$x_port - 0.15}] -$track [expr {$x_port + 0.15}] $top
    }

    # VSS
    # Dummy heads, the guard ring and a strip across the top
    foreach sign {1 -1} {
        foreach side {L R} {
            set x_inner [lna_fb::slot_x $side 50]
            set s [expr {$side eq "L" ? -1 : 1}]
            shapes::rect m1 [expr {$s * $edge}] [expr {$sign * $head_in}] \
                [expr {$x_inner - $s * 0.295}] [expr {$sign * $head_out}]
        }
    }
    foreach s {-1 1} {
        shapes::rect viali [expr {$s * $ring_out}] -6.0 [expr {$s * $ring_in}] 6.0
        shapes::rect m1 [expr {$s * $edge}] -$head_out [expr {$s * ($ring_in - 0.23)}] [lindex $strip 1]
    }
    shapes::rect m1 -$edge [lindex $strip 0] $edge [lindex $strip 1]

    # PORTS
    set ports [dict create]
    foreach {name layer x} [list \
            out_a m4 -$out_x fb_a m3 -$fb_x fb_b m3 $fb_x out_b m4 $out_x] {
        set half [expr {$layer eq "m4" ? 0.15 : 0.17}]
        dict set ports $name [list $layer [expr {$x - $half}] [expr {$top - 0.5}] \
            [expr {$x + $half}] $top]
    }
    dict set ports vss [list m1 -$edge [lindex $strip 0] $edge [lindex $strip 1]]
    dict for {name port} $ports {
        lassign $port layer x1 y1 x2 y2
        shapes::rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
    set ::lna_fb_ports $ports
}
