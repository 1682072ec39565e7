proc draw_lna {} {
    # HELPERS (um)
    # Everything is drawn 1000 um to the right and moved back at the end, because the
    # generators always draw at the origin and each device is moved out from there.
    set rect {{layer x1 y1 x2 y2} {
        set xs [lsort -real [list [expr {$x1 + 1000.0}] [expr {$x2 + 1000.0}]]]
        set ys [lsort -real [list $y1 $y2]]
        box values [format %.3fum [lindex $xs 0]] [format %.3fum [lindex $ys 0]] \
            [format %.3fum [lindex $xs 1]] [format %.3fum [lindex $ys 1]]
        paint $layer
    }}
    set via {{level x y} {
        lassign [dict get {1 {0.13 m1 0.25 m2 0.25} 2 {0.16 m2 0.3 m3 0.3} 3 {0.2 m3 0.35 m4 0.35}} $level] \
            half lower lower_half upper upper_half
        foreach layer [list $lower $upper via$level] size [list $lower_half $upper_half $half] {
            box values [format %.3fum [expr {$x + 1000.0 - $size}]] [format %.3fum [expr {$y - $size}]] \
                [format %.3fum [expr {$x + 1000.0 + $size}]] [format %.3fum [expr {$y + $size}]]
            paint $layer
        }
    }}
    set device {{type x y params} {
        box values 0 0 0 0
        sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
        box values -70um -70um 70um 70um
        select area
        box values 0 0 0 0
        move to [format %.3fum [expr {$x + 1000.0}]] [format %.3fum $y]
        select clear
    }}
    # Drain of a segment out to its bus on metal3: metal1 stub between the two
    # offsets from the segment's centre, via1 at the third, metal2 to the bus
    set drain {{rect via xc ys side near far via_x bus} {
        set xv [expr {$xc - $side * $via_x}]
        apply $rect m1 [expr {$xc - $side * $near}] [expr {$ys - 0.25}] [expr {$xc - $side * $far}] [expr {$ys + 0.25}]
        apply $rect via1 [expr {$xv - 0.13}] [expr {$ys - 0.13}] [expr {$xv + 0.13}] [expr {$ys + 0.13}]
        set xb [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
        apply $rect m2 [expr {$xv + $side * 0.3}] [expr {$ys - 0.3}] [expr {$xb - $side * 0.35}] [expr {$ys + 0.3}]
        apply $via 2 $xb $ys
    }}
    # Tap ring 0.61 wide outside the given inner box, contacts kept off the corners
    set ring {{rect diff contact x1 y1 x2 y2} {
        set w 0.61
        foreach layer [list $diff li m1] {
            apply $rect $layer [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
            apply $rect $layer [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
            apply $rect $layer [expr {$x1 - $w}] $y1 $x1 $y2
            apply $rect $layer $x2 $y1 [expr {$x2 + $w}] $y2
        }
        foreach layer [list $contact viali] {
            apply $rect $layer [expr {$x1 + 0.3}] [expr {$y1 - 0.39}] [expr {$x2 - 0.3}] [expr {$y1 - 0.22}]
            apply $rect $layer [expr {$x1 + 0.3}] [expr {$y2 + 0.22}] [expr {$x2 - 0.3}] [expr {$y2 + 0.39}]
            apply $rect $layer [expr {$x1 - 0.39}] [expr {$y1 + 0.3}] [expr {$x1 - 0.22}] [expr {$y2 - 0.3}]
            apply $rect $layer [expr {$x2 + 0.22}] [expr {$y1 + 0.3}] [expr {$x2 + 0.39}] [expr {$y2 - 0.3}]
        }
    }}

    set width 137.5
    set height 206.5

    # INPUT PAIR
    # Segments of M1 (A) and M2 (B) in columns of A B B A and B A A B, dummies
    # at the column ends. Column 0 has its sources on the left, column 1 on the right.
    set rows {{D D} {A B} {B A} {B A} {A B} {D D}}
    set px {100.0 123.0}
    set py 23.5
    set pitch 31.0
    set pair_top [expr {$py + 5 * $pitch}]
    set bus_mir [list [expr {[lindex $px 0] + 10.2}] [expr {[lindex $px 0] + 10.9}]]
    set bus_x [list [expr {[lindex $px 0] + 12.1}] [expr {[lindex $px 0] + 12.8}]]
    set span [dict create]
    foreach col {0 1} side {-1 1} {
        set xc [lindex $px $col]
        set g1 [expr {$xc + $side * 11.1}]
        set g2 [expr {$xc + $side * 12.25}]
        for {set row 0} {$row < 6} {incr row} {
            set yc [expr {$py + $row * $pitch}]
            set kind [lindex $rows $row $col]
            apply $device pfet_01v8_lvt $xc $yc {w 28.75 l 19 nf 1 guard 0 botc 0}

            foreach dy {-8 0 8} {
                apply $rect m1 [expr {$xc + $side * 9.53}] [expr {$yc + $dy - 0.25}] \
                    [expr {$xc + $side * 10.3}] [expr {$yc + $dy + 0.25}]
                apply $rect via1 [expr {$xc + $side * 9.82}] [expr {$yc + $dy - 0.13}] \
                    [expr {$xc + $side * 10.08}] [expr {$yc + $dy + 0.13}]
            }
            if {$kind eq "D"} {
                apply $rect m1 [expr {$xc - 9.76}] [expr {$yc + 14.195}] [expr {$xc + 9.76}] [expr {$yc + 14.63}]
                continue
            }

            # drain to its bus in the middle channel
            set ys [expr {$yc - $side * 5.0}]
            apply $drain $rect $via $xc $ys $side 9.53 10.15 9.84 [expr {$kind eq "A" ? $bus_mir : $bus_x}]
            dict lappend span drain$kind $ys

            # gate out to the outer side: inp on metal2, inn on metal3
            set yg [expr {$yc + 14.515}]
            set xg [expr {$kind eq "A" ? $g2 : $g1}]
            apply $rect m1 [expr {$xc + $side * 9.4}] [expr {$yc + 14.40}] [expr {$xg - $side * 0.25}] [expr {$yc + 14.63}]
            apply $via 1 $xg $yg
            if {$kind eq "A"} {
                apply $via 2 $xg $yg
            }
            dict lappend span gate$kind$col $yg
        }

        # tail bus over the sources, up to the ring
        apply $rect m2 [expr {$xc + $side * 9.55}] [expr {$py - 14.5}] [expr {$xc + $side * 10.35}] [expr {$pair_top + 17.0}]
        apply $rect via1 [expr {$xc + $side * 9.82}] [expr {$pair_top + 16.575}] \
            [expr {$xc + $side * 10.08}] [expr {$pair_top + 16.835}]

        # gate buses
        set top_inp [tcl::mathfunc::max {*}[dict get $span gateB$col]]
        apply $rect m2 [expr {$g1 - 0.25}] [expr {$col == 0 ? 0.6 : $py - 15.6}] [expr {$g1 + 0.25}] [expr {$top_inp + 0.25}]
        set low_inn [tcl::mathfunc::min {*}[dict get $span gateA$col]]
        apply $rect m3 [expr {$g2 - 0.35}] [expr {$low_inn - 0.3}] [expr {$g2 + 0.35}] [expr {$pair_top + 15.8}]
    }
    # inn joined over the top, inp under the bottom and out along the vss rail to
    # the left edge, drain buses down the channel
    set left [expr {[lindex $px 0] - 12.6}]
    set right [expr {[lindex $px 1] + 12.6}]
    apply $rect m3 $left [expr {$pair_top + 15.2}] $right [expr {$pair_top + 15.8}]
    apply $rect m2 [expr {$left + 1.25}] [expr {$py - 15.6}] [expr {$right - 1.25}] [expr {$py - 15.1}]
    apply $rect m2 0.0 0.6 [expr {$left + 1.75}] 1.2
    apply $rect m3 [lindex $bus_mir 0] 6.9 [lindex $bus_mir 1] \
        [expr {[tcl::mathfunc::max {*}[dict get $span drainA]] + 0.35}]
    apply $rect m3 [lindex $bus_x 0] 5.9 [lindex $bus_x 1] \
        [expr {[tcl::mathfunc::max {*}[dict get $span drainB]] + 0.35}]
    apply $rect nwell [expr {[lindex $px 0] - 13.99}] [expr {$py - 18.99}] \
        [expr {[lindex $px 1] + 13.99}] [expr {$pair_top + 17.19}]
    apply $ring $rect nsd nsc [expr {[lindex $px 0] - 13.2}] [expr {$py - 18.2}] \
        [expr {[lindex $px 1] + 13.2}] [expr {$pair_top + 16.4}]
    # tap strip down the middle channel, so that no diffusion is over 15 um from a tap
    set xt [expr {([lindex $px 0] + [lindex $px 1]) / 2.0}]
    foreach layer {nsd li} {
        apply $rect $layer [expr {$xt - 0.305}] [expr {$py - 18.5}] [expr {$xt + 0.305}] [expr {$pair_top + 16.7}]
    }
    apply $rect nsc [expr {$xt - 0.085}] [expr {$py - 17.5}] [expr {$xt + 0.085}] [expr {$pair_top + 15.7}]

    # MIRROR LOADS
    # Same pattern: A is M3 (source deg3), B is M4 (source deg4), every gate on mir
    set mx {46.5 70.5}
    set my 18.5
    set pitch 22.5
    set mirror_top [expr {$my + 5 * $pitch}]
    set bus_x [list [expr {[lindex $mx 0] + 10.7}] [expr {[lindex $mx 0] + 11.4}]]
    set bus_mir [list [expr {[lindex $mx 0] + 12.6}] [expr {[lindex $mx 0] + 13.3}]]
    set span [dict create]
    foreach col {0 1} side {-1 1} {
        set xc [lindex $mx $col]
        set deg3 [expr {$xc + $side * 11.2}]
        set deg4 [expr {$xc + $side * 12.45}]
        for {set row 0} {$row < 6} {incr row} {
            set yc [expr {$my + $row * $pitch}]
            set kind [lindex $rows $row $col]
            apply $device nfet_01v8_lvt $xc $yc {w 20 l 20 nf 1 guard 0 botc 0}

            if {$kind eq "D"} {
                apply $rect m1 [expr {$xc - 10.26}] [expr {$yc + 9.845}] [expr {$xc + 10.26}] [expr {$yc + 10.235}]
                apply $rect m1 [expr {$xc + $side * 10.03}] [expr {$yc - 0.25}] [expr {$xc + $side * 13.5}] [expr {$yc + 0.25}]
                continue
            }

            # drain
            set ys [expr {$yc - $side * 4.0}]
            apply $drain $rect $via $xc $ys $side 10.03 10.65 10.35 [expr {$kind eq "A" ? $bus_mir : $bus_x}]
            dict lappend span drain$kind $ys

            # source: deg3 on metal2, deg4 on metal3
            if {$kind eq "A"} {
                apply $rect m1 [expr {$xc + $side * 10.03}] [expr {$yc - 0.25}] [expr {$xc + $side * 10.65}] [expr {$yc + 0.25}]
                apply $rect via1 [expr {$xc + $side * 10.27}] [expr {$yc - 0.13}] [expr {$xc + $side * 10.53}] [expr {$yc + 0.13}]
                apply $rect m2 [expr {$xc + $side * 10.1}] [expr {$yc - 0.3}] [expr {$deg3 + $side * 0.3}] [expr {$yc + 0.3}]
            } else {
                apply $rect m1 [expr {$xc + $side * 10.03}] [expr {$yc - 0.25}] [expr {$deg4 + $side * 0.25}] [expr {$yc + 0.25}]
                apply $via 1 $deg4 $yc
                apply $via 2 $deg4 $yc
            }
            dict lappend span source$kind$col $yc

            # gate link across the channel, tied to the mir bus
            apply $rect m1 [expr {[lindex $mx 0] + 9.9}] [expr {$yc + 10.005}] [expr {[lindex $mx 1] - 9.9}] [expr {$yc + 10.235}]
            set xb [expr {([lindex $bus_mir 0] + [lindex $bus_mir 1]) / 2.0}]
            apply $via 1 $xb [expr {$yc + 10.12}]
            apply $via 2 $xb [expr {$yc + 10.12}]
            dict lappend span drainA [expr {$yc + 10.12}]
        }
        apply $rect m2 [expr {$deg3 - 0.3}] [expr {[tcl::mathfunc::min {*}[dict get $span sourceA$col]] - 0.3}] \
            [expr {$deg3 + 0.3}] [expr {$mirror_top + 11.5}]
        apply $rect m3 [expr {$deg4 - 0.35}] [expr {[tcl::mathfunc::min {*}[dict get $span sourceB$col]] - 0.3}] \
            [expr {$deg4 + 0.35}] [expr {$mirror_top + 12.6}]
    }
    # deg3 and deg4 joined over the top, drain buses down the channel
    set left [lindex $mx 0]
    set right [lindex $mx 1]
    apply $rect m2 [expr {$left - 11.5}] [expr {$mirror_top + 11.0}] [expr {$right + 11.5}] [expr {$mirror_top + 11.5}]
    apply $rect m3 [expr {$left - 12.8}] [expr {$mirror_top + 12.0}] [expr {$right + 12.8}] [expr {$mirror_top + 12.6}]
    apply $rect m3 [lindex $bus_mir 0] 6.9 [lindex $bus_mir 1] \
        [expr {[tcl::mathfunc::max {*}[dict get $span drainA]] + 0.35}]
    apply $rect m3 [lindex $bus_x 0] 5.9 [lindex $bus_x 1] \
        [expr {[tcl::mathfunc::max {*}[dict get $span drainB]] + 0.35}]
    apply $ring $rect psd psc [expr {$left - 13.4}] 5.3 [expr {$right + 13.4}] [expr {$mirror_top + 13.2}]
    set xt [expr {($left + $right) / 2.0}]
    foreach layer {psd li} {
        apply $rect $layer [expr {$xt - 0.305}] 5.0 [expr {$xt + 0.305}] [expr {$mirror_top + 13.5}]
    }
    apply $rect psc [expr {$xt - 0.085}] 6.0 [expr {$xt + 0.085}] [expr {$mirror_top + 12.5}]

    # pair drains to the mirror, x on to the left column
    apply $rect m3 [lindex $bus_mir 0] 6.9 [expr {[lindex $px 0] + 10.9}] 7.5
    apply $rect m3 29.3 5.9 [expr {[lindex $px 0] + 12.8}] 6.5
    apply $via 2 29.6 6.2

    # DEGENERATION RESISTORS
    # R2 (a) and R3 (b) in eight series units each, a b b a repeated, two dummies
    # at each end. Units are joined alternately at the top and the bottom.
    set yr 40.0
    set top_head 71.5
    set bottom_head 8.5
    for {set k 0} {$k < 20} {incr k} {
        set xk($k) [expr {4.2 + 1.17 * $k}]
        apply $device res_high_po_0p69 $xk($k) $yr {l 61 nx 1 guard 0}
    }
    foreach {head joins} [list $top_head {0 3 5 6 9 10 13 14 17 19} $bottom_head {0 1 3 4 7 8 11 12 15 16 18 19}] {
        foreach {first last} $joins {
            apply $rect m1 [expr {$xk($first) - 0.295}] [expr {$head - 0.5}] [expr {$xk($last) + 0.295}] [expr {$head + 0.5}]
        }
    }
    foreach {head links} [list $top_head {4 7 8 11 12 15} $bottom_head {2 5 6 9 10 13 14 17}] {
        foreach {first last} $links {
            apply $via 1 $xk($first) $head
            apply $via 1 $xk($last) $head
            apply $rect m2 [expr {$xk($first) - 0.3}] [expr {$head - 0.3}] [expr {$xk($last) + 0.3}] [expr {$head + 0.3}]
        }
    }
    # The vss tie on the left runs on up to the gain stage ring. The right dummies sit on deg3.
    apply $rect m1 2.4 0.0 2.9 161.0
    apply $rect m1 2.4 [expr {$top_head - 0.5}] 4.2 [expr {$top_head + 0.5}]
    apply $rect m1 2.4 [expr {$bottom_head - 0.5}] 4.2 [expr {$bottom_head + 0.5}]
    apply $rect m1 27.2 [expr {$bottom_head - 0.5}] 27.7 74.3
    apply $rect m1 26.4 [expr {$top_head - 0.5}] 27.7 [expr {$top_head + 0.5}]
    apply $rect m1 26.4 [expr {$bottom_head - 0.5}] 27.7 [expr {$bottom_head + 0.5}]
    apply $rect m1 27.2 73.8 32.15 74.3
    apply $rect m1 [expr {$xk(16) - 0.25}] 71.0 [expr {$xk(16) + 0.25}] 75.5
    apply $rect m1 [expr {$xk(16) - 0.25}] 75.0 32.15 75.5
    apply $via 1 31.9 74.05
    apply $rect m2 31.65 73.8 [expr {[lindex $mx 0] - 10.9}] 74.3
    apply $via 1 31.9 75.25
    apply $via 2 31.9 75.25
    apply $rect m3 31.6 74.95 [expr {[lindex $mx 0] - 12.1}] 75.55

    # NULLING RESISTOR
    # R1 in four series units, dummies on comp (left) and y (right)
    set yr 111.0
    for {set k 0} {$k < 6} {incr k} {
        set xs($k) [expr {21.5 + 0.83 * $k}]
        apply $device res_high_po_0p35 $xs($k) $yr {l 62.5 nx 1 guard 0}
    }
    set top_head 143.5
    set bottom_head 78.6
    set left [expr {$xs(0) - 0.9}]
    set right [expr {$xs(5) + 0.6}]
    apply $rect m1 [expr {$xs(0) - 0.125}] [expr {$top_head - 0.25}] [expr {$xs(1) + 0.125}] [expr {$top_head + 0.25}]
    apply $rect m1 [expr {$xs(2) - 0.125}] [expr {$top_head - 0.25}] [expr {$xs(3) + 0.125}] [expr {$top_head + 0.25}]
    apply $rect m1 [expr {$xs(4) - 0.125}] [expr {$top_head - 0.25}] [expr {$right + 0.3}] [expr {$top_head + 0.25}]
    apply $rect m1 [expr {$xs(1) - 0.125}] [expr {$bottom_head - 0.25}] [expr {$xs(2) + 0.125}] [expr {$bottom_head + 0.25}]
    apply $rect m1 [expr {$xs(3) - 0.125}] [expr {$bottom_head - 0.25}] [expr {$xs(4) + 0.125}] [expr {$bottom_head + 0.25}]
    apply $rect m1 $left [expr {$bottom_head - 0.25}] [expr {$left + 0.3}] [expr {$top_head + 0.25}]
    apply $rect m1 $left [expr {$top_head - 0.25}] [expr {$xs(0) + 0.125}] [expr {$top_head + 0.25}]
    apply $rect m1 $left [expr {$bottom_head - 0.25}] [expr {$xs(0) + 0.125}] [expr {$bottom_head + 0.25}]
    apply $rect m1 $right [expr {$bottom_head - 0.25}] [expr {$right + 0.3}] [expr {$top_head + 0.25}]
    apply $rect m1 [expr {$xs(5) - 0.125}] [expr {$bottom_head - 0.25}] [expr {$right + 0.3}] [expr {$bottom_head + 0.25}]
    apply $via 1 $xs(5) $top_head
    # comp down to the capacitor's bottom plate
    apply $via 1 $xs(1) 142.8
    apply $via 2 $xs(1) 142.8
    apply $rect m3 [expr {$xs(1) - 0.3}] 116.4 [expr {$xs(1) + 0.3}] 143.1

    # COMPENSATION CAPACITOR
    # C1 as two 25 x 50 halves, one above the other. Top plates (x) are strapped
    # on metal4 across the gap between them, bottom plates (comp) on metal3.
    set cap_low 38.0
    set cap_high 91.4
    set gap [expr {($cap_low + $cap_high) / 2.0}]
    foreach y [list $cap_low $cap_high] {
        apply $device cap_mim_m3_1 14.6 $y {w 25 l 50}
    }
    apply $rect m4 10.0 [expr {$cap_low + 24.0}] 12.0 [expr {$cap_high - 24.0}]
    apply $rect m4 10.0 [expr {$gap - 0.5}] 29.95 [expr {$gap + 0.5}]
    apply $via 3 29.6 $gap
    apply $via 2 29.6 $gap
    apply $rect m3 2.0 [expr {$cap_low + 25.0}] 4.0 [expr {$cap_high - 25.0}]

    # x riser from the bottom line to the capacitor and the M5 gate
    apply $rect m2 29.3 5.9 29.9 165.18
    apply $rect m2 27.2 164.58 29.9 165.18

    # GAIN STAGE, FOLLOWER AND BIAS SINKS
    # M8 (as two halves), MB1 and MB0 are stacked on the left with one gate line
    # up their middle, and M7 and M5 sit on the right.
    set rows_y {164.0 170.5 177.0 183.5}
    foreach y $rows_y {
        apply $device nfet_01v8 10.8 $y {w 4 l 16 nf 1 guard 0 botc 0}
        apply $rect m1 1.7 [expr {$y - 0.25}] 2.77 [expr {$y + 0.25}]
    }
    apply $device nfet_01v8_lvt 23.0 167.0 {w 5 l 2 nf 1 guard 0 botc 0}
    apply $device nfet_01v8_lvt 27.5 167.0 {w 4 l 4 nf 1 guard 0 topc 0}
    apply $ring $rect psd psc 1.8 161.0 30.6 186.5

    # ibias: gate line, MB0 drain, out to the left edge
    apply $rect m1 10.55 [expr {[lindex $rows_y 0] + 2.005}] 11.05 [expr {[lindex $rows_y 3] + 2.235}]
    apply $rect m1 18.7 [expr {[lindex $rows_y 3] + 1.79}] 19.06 [expr {[lindex $rows_y 3] + 2.235}]
    apply $via 1 10.8 185.62
    apply $via 2 10.8 185.62
    apply $rect m3 0.0 185.32 11.1 185.92

    # out: M8 drains and the M7 source, up on metal4 and across to the right edge
    foreach y [lrange $rows_y 0 1] {
        apply $rect m1 18.83 [expr {$y - 0.25}] 19.7 [expr {$y + 0.25}]
    }
    apply $rect m1 19.2 [lindex $rows_y 0] 19.7 [lindex $rows_y 1]
    apply $rect m1 19.2 166.75 21.97 167.25
    apply $via 1 19.45 167.5
    apply $via 2 19.45 167.5
    apply $via 3 19.45 167.5
    apply $rect m4 19.1 167.15 19.8 196.8
    apply $rect m4 19.1 196.2 $width 196.8

    # M5 source to the ring, gate from the x riser
    apply $rect m1 29.53 166.75 30.7 167.25
    apply $via 1 27.5 164.88

    # y: M5 drain, M7 gate, R1, up to M6
    apply $rect m1 22.0 169.505 25.85 169.735
    apply $rect m1 25.24 169.1 25.47 169.735
    apply $via 1 25.6 169.62
    apply $rect m2 25.3 143.2 25.9 194.1

    # vdd to the M7 drain
    apply $via 1 24.15 167.0
    apply $rect m2 23.85 166.7 24.45 206.0
    apply $via 1 24.15 205.5

    # pbias from the MB1 drain
    apply $via 1 18.945 [lindex $rows_y 2]
    apply $rect m2 18.645 [expr {[lindex $rows_y 2] - 0.3}] 19.245 195.3
    apply $via 2 18.945 195.0

    # PMOS BIAS ROW
    # M6, MB2 and MT on one pbias gate line, sources down to the vdd ring
    set yq 201.0
    set pmos {56.0 78.0 100.0}
    foreach x $pmos {
        apply $device pfet_01v8 $x $yq {w 5 l 10 nf 2 guard 0 botc 0}
        foreach side {-1 1} {
            apply $rect m1 [expr {$x + $side * 10.175}] 197.5 [expr {$x + $side * 10.405}] [expr {$yq - 2.6}]
        }
    }
    lassign $pmos x_m6 x_mb2 x_mt
    apply $rect m1 [expr {$x_m6 - 10.125}] [expr {$yq + 2.525}] [expr {$x_mt + 10.125}] [expr {$yq + 2.755}]
    apply $rect m1 [expr {$x_mb2 - 0.115}] [expr {$yq + 2.26}] [expr {$x_mb2 + 0.115}] [expr {$yq + 2.6}]
    apply $rect nwell [expr {$x_m6 - 11.99}] 197.03 [expr {$x_mt + 11.99}] 205.19
    apply $ring $rect nsd nsc [expr {$x_m6 - 11.2}] 197.82 [expr {$x_mt + 11.2}] 204.4

    # y from M6 on metal2
    apply $via 1 $x_m6 $yq
    apply $rect m2 25.3 193.5 [expr {$x_m6 + 0.3}] 194.1
    apply $rect m2 [expr {$x_m6 - 0.3}] 193.5 [expr {$x_m6 + 0.3}] [expr {$yq + 0.3}]
    # pbias from MB2 on metal3
    apply $rect m3 18.645 194.7 [expr {$x_mb2 + 0.3}] 195.3
    apply $via 2 $x_mb2 195.0
    apply $via 1 $x_mb2 [expr {$yq - 1.0}]
    apply $rect m2 [expr {$x_mb2 - 0.3}] 194.7 [expr {$x_mb2 + 0.3}] [expr {$yq - 0.7}]
    # tail from MT to the pair ring
    apply $via 1 $x_mt $yq
    apply $rect m2 [expr {$x_mt - 0.3}] 195.0 [expr {$x_mt + 0.3}] [expr {$yq + 0.3}]
    apply $via 1 $x_mt 195.2

    # RAILS
    apply $rect m1 0.0 0.0 $width 2.0
    apply $rect m1 0.0 [expr {$height - 2.0}] $width $height
    foreach x {38.0 52.0 65.0 78.0} {
        apply $rect m1 $x 1.5 [expr {$x + 1.5}] 5.3
    }

    # PORTS
    # inn out from the pair's outer bus to the right edge
    apply $rect m3 [expr {[lindex $px 1] + 11.9}] 116.2 $width 116.8
    set ::lna_ports [dict create \
        inp   [list m2 0.0 0.6 1.0 1.2] \
        inn   [list m3 [expr {$width - 1.0}] 116.2 $width 116.8] \
        out   [list m4 [expr {$width - 1.0}] 196.2 $width 196.8] \
        ibias [list m3 0.0 185.32 1.0 185.92] \
        vdd   [list m1 0.0 [expr {$height - 2.0}] $width $height] \
        vss   [list m1 0.0 0.0 $width 2.0]]

    # back to the origin
    box values 990um -10um [format %.3fum [expr {$width + 1010.0}]] [format %.3fum [expr {$height + 10.0}]]
    select area
    box values 1000um 0 1000um 0
    move to 0 0
    select clear

    # The fixed bbox is set to the cell outline, because the capacitor generator
    # leaves its own outline there.
    box values 0 0 [format %.3fum $width] [format %.3fum $height]
    property FIXED_BBOX [box values]
    box values 0 0 0 0
}
