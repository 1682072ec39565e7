proc draw_cal_ota {} {
    namespace upvar ::plan b1 b1 b3 b3 b4 b4 b5 b5 rail_p rail_p rail_n rail_n rail_b5 rail_b5

    # PMOS LOADS AND MIRRORS
    # Slots 0 and 17 are dummies; cal_hold's M4 and M5 take slots 1, 2, 15 and 16.
    # M7 and M8 diodes with their mirrors M9 and M10 in the middle, M16 and M13 outside.
    set slots {3 M16 4 M13 5 M7 6 M9 7 M10 8 M8 9 M8 10 M10 11 M9 12 M7 13 M13 14 M16 0 D 17 D}
    set nets {D {vdd {vdd vdd}} M16 {pbias {vdd pbias}} M13 {pbias {vdd out}}
        M7 {dp {vdd dp}} M9 {dp {vdd out}} M8 {dn {vdd dn}} M10 {dn {vdd mirror}}}
    set units {}
    foreach {k kind} $slots {
        lassign [dict get $nets $kind] gate cols
        lappend units [list cal_plvt4 [expr {60.0 + 21.2 * $k}] [expr {$k < 9 ? {} : "h"}] $gate $cols]
    }
    set y $b1
    shapes::row $y [list vdd $rail_p] $units [dict create \
        dn [expr {$y + 3.0}] dp [expr {$y + 3.8}] pbias [expr {$y + 4.6}] \
        out [expr {$y + 0.8}] mirror $y]

    # NMOS MIRROR
    set units {}
    foreach kind {D A B B A D} k {0 1 2 3 4 5} {
        set x [expr {325.4 + 21.2 * $k}]
        set orientation [expr {$k < 3 ? {} : "h"}]
        switch $kind {
            D {lappend units [list cal_nlong4 $x $orientation vss {vss vss}]}
            A {lappend units [list cal_nlong4 $x $orientation mirror {vss mirror}]}
            B {lappend units [list cal_nlong4 $x $orientation mirror {vss out}]}
        }
    }
    set y $b3
    shapes::row $y [list vss $rail_n] $units [dict create mirror [expr {$y + 3.0}] out [expr {$y + 0.8}]]

    # BIAS
    # M14 diode load, M1 and M2 diodes, M3 and M4 tail, M15 into the PMOS diode
    set y $b4
    set units [list \
        [list cal_nthin -35.0 v out {vss out}] \
        [list cal_nlong4 -13.8 v ib {vss ib}] \
        [list cal_nlong4 7.4 v ib {vss ib}] \
        [list cal_nlong4 28.6 v ib {vss tail}] \
        [list cal_nlong4 49.8 v ib {vss tail}] \
        [list cal_nlong4 71.0 v ib {vss pbias}]]
    shapes::row $y [list vss $rail_n] $units [dict create \
        tail [expr {$y + 3.6}] pbias [expr {$y + 2.8}] ib [expr {$y - 3.0}] out [expr {$y - 3.8}]]

    # INPUT PAIR
    # M5 (A, gate on out) and M6 (B, gate on vref) in A B B A B A A B
    set units {}
    set k 0
    foreach kind {D A B B A B A A B D} {
        set x [expr {20.0 + 5.0 * $k}]
        set orientation [expr {$k < 5 ? {} : "h"}]
        switch $kind {
            D {lappend units [list cal_npair $x $orientation vss {vss vss}]}
            A {lappend units [list cal_npair $x $orientation inp {tail dp}]}
            B {lappend units [list cal_npair $x $orientation inn {tail dn}]}
        }
        incr k
    }
    set y $b5
    shapes::row $y [list vss $rail_b5] $units [dict create \
        dp [expr {$y + 1.6}] dn [expr {$y + 0.8}] tail $y inp [expr {$y + 3.0}] inn [expr {$y + 3.8}]]

    # RISERS
    shapes::hwire m2 81.0 124.0 [expr {$b1 + 4.6}] 0.3
    shapes::riser 81.145 [expr {$b4 + 2.8}] [expr {$b1 + 4.6}]
    shapes::riser 50.0 [expr {$b5}] [expr {$b4 + 3.6}]
    shapes::hwire m2 44.7 166.5 [expr {$b1 + 3.8}] 0.3
    shapes::riser 45.0 [expr {$b5 + 1.6}] [expr {$b1 + 3.8}]
    shapes::hwire m2 34.7 208.9 [expr {$b1 + 3.0}] 0.3
    shapes::riser 35.0 [expr {$b5 + 0.8}] [expr {$b1 + 3.0}]
    shapes::hwire m2 261.0 346.9 $b1 0.3
    shapes::riser 346.6 [expr {$b3 + 3.0}] $b1
    shapes::hwire m2 325.0 378.3 [expr {$b1 + 0.8}] 0.3
    shapes::riser 378.0 [expr {$b3 + 0.8}] [expr {$b1 + 0.8}]

    # inp and inn out to the left edge, ib_ota down to the bottom edge
    shapes::hwire m2 $::plan::left 25.0 [expr {$b5 + 3.0}] 0.3
    shapes::hwire m2 $::plan::left 30.0 [expr {$b5 + 3.8}] 0.3
    shapes::riser -10.0 [expr {$b4 - 3.0}]
    shapes::vwire m3 -10.0 $::plan::bottom [expr {$b4 - 3.0}] 0.3
}
