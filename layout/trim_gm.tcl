proc draw_trim_gm {} {
    namespace upvar ::plan b1 b1 b3 b3 rail_p rail_p rail_n rail_n

    # PMOS MIRRORS
    # M7 and M9 diodes, M8 into fix_a, M11 and M13 into fix_b, mirrored about the centre
    set pattern {D M7 M9 M8 M11 M13 M8 M9 M7 D}
    set nets {D {vdd {vdd vdd}} M7 {dp {vdd dp}} M9 {dn {vdd dn}} M8 {dp {vdd fix_a}}
        M11 {dp {vdd fix_b}} M13 {dn {vdd fix_b}}}
    set units {}
    set k 0
    foreach kind $pattern {
        lassign [dict get $nets $kind] gate cols
        lappend units [list cal_plvt8 [expr {-40.0 + 9.2 * $k}] [expr {$k < 5 ? {} : "h"}] $gate $cols]
        incr k
    }
    set y $b1
    shapes::row $y [list vdd $rail_p] $units [dict create \
        dp [expr {$y + 3.0}] dn [expr {$y + 3.8}] fix_a [expr {$y + 0.8}] fix_b $y]

    # TAILS
    # M2 (A) and M3 (B) five units each, M1 (C) four, one centroid; E is a
    # dummy in the centre slot, since 5 + 5 + 4 units leave it over
    set pattern {D A B B C A C A E B C B C A A B D}
    set nets {D {vss {vss vss}} E {vss {vss vss}} A {ib {vss src_p}} B {ib {vss src_n}} C {ib {vss ib}}}
    set units {}
    set k 0
    foreach kind $pattern {
        lassign [dict get $nets $kind] gate cols
        lappend units [list cal_nlong4 [expr {-35.0 + 21.2 * $k}] [expr {$k < 8 ? {} : "h"}] $gate $cols]
        incr k
    }
    set y $b3
    shapes::row $y [list vss $rail_n] $units [dict create \
        ib [expr {$y + 3.0}] src_p [expr {$y + 0.8}] src_n $y]

    # PAIR
    # M5 (A, gate on hold_p, contact above) and M6 (B, hold_n, contact below)
    set units {}
    foreach kind {D A B B A D} x {20.0 25.0 30.0 35.0 40.0 45.0} mirror {0 0 0 1 1 1} {
        switch $kind {
            D {lappend units [list cal_npair_lvt $x [expr {$mirror ? "h" : ""}] vss {vss vss}]}
            A {lappend units [list cal_npair_lvt $x [expr {$mirror ? "h" : ""}] hold_p {src_p dp}]}
            B {lappend units [list cal_npair_lvt $x [expr {$mirror ? "180" : "v"}] hold_n {src_n dn}]}
        }
    }
    set spans [shapes::row 0.0 {none 0} $units [dict create src_p 1.6 dp 0.8 vss 0.0 dn -0.8 src_n -1.6]]
    shapes::names $spans {src_p src_n}
    foreach net {dp dn} name {drain_p drain_n} {
        lassign [dict get $spans $net] x1 - y
        shapes::name $name m2 $x1 $y
    }
    foreach x {25.0 40.0} {
        shapes::vwire m1 $x 2.2 3.0 0.3
        shapes::stack $x 3.0 1 4
    }
    foreach x {30.0 35.0} {
        shapes::vwire m1 $x -3.0 -2.2 0.3
        shapes::stack $x -3.0 1 4
    }
    # dummies to the shield
    shapes::via2 44.5 0.0
    shapes::vwire m3 44.5 -2.6 2.6 0.6

    # Pair nets leave on metal2 under the hold_n line, the lower track further out
    foreach net {src_p dp dn src_n} y {1.6 0.8 -0.8 -1.6} x {12.6 14.0 15.4 16.8} reach {22.9 27.2 32.2 27.9} {
        shapes::hwire m2 [expr {$x - 0.15}] $reach $y 0.3
        shapes::vwire m2 $x -33.2 $y 0.3
    }
    shapes::riser 14.0 -33.2 [expr {$b1 + 3.0}]
    shapes::riser 15.4 -33.2 [expr {$b1 + 3.8}]
    shapes::riser 12.6 -33.2 [expr {$b3 + 0.8}]
    shapes::riser 16.8 -33.2 $b3 [lindex $::plan::resistor_y 6]
    shapes::riser 15.8 [expr {$b3 + 0.8}] [lindex $::plan::resistor_y 1]

    # DEGENERATION STRING
    # R1 to R6 in series, joined alternately at the ends, a dummy above and below
    set xc $::plan::resistor_x
    foreach y $::plan::resistor_y {
        shapes::place cal_res 90 $xc $y
    }
    set left [expr {$xc - 153.0}]
    set right [expr {$xc + 153.0}]
    lassign $::plan::resistor_y d0 r1 r2 r3 r4 r5 r6 d7
    # the kit's heads carry their own metal1
    foreach {end a b} [list $right $r1 $r2 $left $r2 $r3 $right $r3 $r4 $left $r4 $r5 $right $r5 $r6] {
        shapes::rect m1 [expr {$end - 0.145}] $a [expr {$end + 0.145}] $b
    }
    shapes::via1 15.8 $r1
    shapes::via1 16.8 $r6
    foreach end [list $left $right] {
        shapes::vwire m1 $end $d0 $::plan::rail_string 0.29
        shapes::vwire m1 $end $::plan::rail_bottom $d7 0.29
    }

    shapes::hwire m2 16.8 17.6 $b3 0.3

    # fix_a and fix_b down to the bottom edge side by side, of equal length
    shapes::riser 0.0 [expr {$b1 + 0.8}]
    shapes::vwire m3 0.0 [expr {$::plan::bottom}] [expr {$b1 + 0.8}] 0.3
    shapes::riser 1.4 $b1
    shapes::vwire m3 1.4 [expr {$::plan::bottom - 0.8}] $b1 0.3

    # ib_trim down to the bottom edge
    shapes::riser -3.0 [expr {$b3 + 3.0}]
    shapes::vwire m3 -3.0 $::plan::bottom [expr {$b3 + 3.0}] 0.3
}
