# CAPACITOR ARRAY
# C_H (A, hold_p) and its dummy (B, hold_n) in one row A B B A B A A B between
# two narrow dummy strips. Top plates reach their bus on metal4, hold_p above
# and hold_n below, each bus between vss shields over the vss metal3 sheet.
proc draw_cal_caps {} {
    namespace upvar ::plan cap_x cap_x array array bus bus
    lassign $array x1 x2
    set pitch 53.0
    set tab 3.0
    set sheet 32.4
    set xs {}
    foreach kind {A B B A B A A B} k {0 1 2 3 4 5 6 7} {
        set x [expr {$cap_x + $pitch * $k}]
        shapes::place cal_cap {} $x 0.0
        set sign [expr {$kind eq "A" ? 1 : -1}]
        shapes::rect m4 [expr {$x - $tab}] [expr {$sign * 24.0}] [expr {$x + $tab}] [expr {$sign * ($bus + 1.0)}]
        lappend xs $x $sign
    }
    foreach x [list [expr {$cap_x - 29.0}] [expr {$cap_x + 7 * $pitch + 29.0}]] {
        shapes::place cal_capd {} $x 0.0
        foreach side {1 -1} {
            shapes::rect m4 [expr {$x - 1.5}] [expr {$side * 24.0}] [expr {$x + 1.5}] [expr {$side * 25.5}]
        }
    }

    # SHEET, BUSES AND SHIELDS
    shapes::rect m3 $x1 -$sheet $x2 $sheet
    foreach sign {1 -1} {
        shapes::rect m4 9.6 [expr {$sign * ($bus - 1.0)}] $x2 [expr {$sign * ($bus + 1.0)}]
        shapes::rect m4 8.8 [expr {$sign * 30.5}] $x2 [expr {$sign * 31.5}]
        set from 11.0
        foreach {x s} [concat $xs [list [expr {$x2 + $tab + 0.4}] $sign]] {
            if {$s != $sign} continue
            set to [expr {min($x - $tab - 0.4, $x2)}]
            shapes::rect m4 $from [expr {$sign * 25.45}] $to [expr {$sign * 26.3}]
            shapes::via3 [expr {($from + $to) / 2.0}] [expr {$sign * 25.875}]
            set from [expr {$x + $tab + 0.4}]
        }
        for {set x 12.0} {$x < $x2} {set x [expr {$x + 40.0}]} {
            shapes::via3 $x [expr {$sign * 31.0}]
        }
    }
}

proc draw_cal_hold {} {
    namespace upvar ::plan b1 b1 b2 b2 b3 b3 b4 b4 rail_p rail_p rail_n rail_n \
        bus bus left left bottom bottom

    # BIAS AND REPLICA LOADS (B1)
    set units {}
    foreach k {1 2 15 16} kind {M4 M5 M5 M4} {
        set cols [expr {$kind eq "M4" ? {vdd pbias} : {vdd replica}}]
        lappend units [list cal_plvt4 [expr {60.0 + 21.2 * $k}] [expr {$k < 9 ? {} : "h"}] pbias $cols]
    }
    set spans [shapes::row $b1 [list vdd $rail_p] $units [dict create pbias [expr {$b1 + 5.4}] replica [expr {$b1 - 0.8}]]]
    shapes::names $spans {pbias replica}

    # DIVIDING MIRRORS (B2)
    # M15 (A) and M17 (B) in ten units each on both sides of M16 (a) and M18 (b),
    # so that all four share one centroid
    set units [list [list cal_pshort 95.0 v vdd {vdd vdd}]]
    set k 0
    foreach kind {A B B A A B B A A B} {
        lappend units [list cal_pshort [expr {100.0 + 5.0 * $k}] v \
            [expr {$kind eq "A" ? "push" : "pull"}] [expr {$kind eq "A" ? {vdd push} : {vdd pull}}]]
        incr k
    }
    set k 0
    foreach kind {D a b b a D} {
        set orientation [expr {$k < 3 ? "v" : "180"}]
        set x [expr {159.0 + 21.2 * $k}]
        switch $kind {
            D {lappend units [list cal_plong $x $orientation vdd {vdd vdd}]}
            a {lappend units [list cal_plong $x $orientation push {vdd ota}]}
            b {lappend units [list cal_plong $x $orientation pull {vdd pull_low}]}
        }
        incr k
    }
    set k 0
    foreach kind {B A A B B A A B B A} {
        lappend units [list cal_pshort [expr {279.0 + 5.0 * $k}] 180 \
            [expr {$kind eq "A" ? "push" : "pull"}] [expr {$kind eq "A" ? {vdd push} : {vdd pull}}]]
        incr k
    }
    lappend units [list cal_pshort 329.0 180 vdd {vdd vdd}]
    set spans [shapes::row $b2 [list vdd $rail_p] $units [dict create \
        push [expr {$b2 - 3.0}] pull [expr {$b2 - 3.8}] ota [expr {$b2 + 0.35}] pull_low [expr {$b2 - 0.35}]]]
    shapes::names $spans {push pull ota pull_low}

    # BIAS, SINKS AND NMOS MIRROR (B4)
    # M19 and M20 are split in halves, D M19 M20 M20 M19 D
    set y $b4
    set units [list \
        [list cal_nlong4 92.2 v ib {vss ib}] \
        [list cal_nlong4 113.4 v ib {vss ib}] \
        [list cal_nlong4 134.6 v ib {vss pbias}] \
        [list cal_nlong2 155.8 v ib {enable_a sink_a}] \
        [list cal_nlong2 177.0 v ib {enable_b sink_b}] \
        [list cal_nthin 198.2 v replica {vss replica}] \
        [list cal_nlvt2 219.4 v replica {sink_a push}] \
        [list cal_nlvt2 240.6 v in {sink_b pull}] \
        [list cal_nlong1 261.8 v vss {vss vss}] \
        [list cal_nlong1 283.0 v pull_low {vss pull_low}] \
        [list cal_nlong1 304.2 v pull_low {vss ota}] \
        [list cal_nlong1 325.4 180 pull_low {vss ota}] \
        [list cal_nlong1 346.6 180 pull_low {vss pull_low}] \
        [list cal_nlong1 367.8 180 vss {vss vss}]]
    shapes::row $y [list vss $rail_n] $units [dict create \
        pbias [expr {$y + 3.6}] sink_a [expr {$y + 3.6}] ota [expr {$y + 3.6}] \
        enable_a [expr {$y + 2.8}] sink_b [expr {$y + 2.8}] \
        enable_b [expr {$y + 2.0}] push [expr {$y + 2.0}] pull [expr {$y + 2.0}] \
        ib [expr {$y - 3.0}] pull_low [expr {$y - 3.0}] in [expr {$y - 3.8}] replica [expr {$y - 4.6}]]

    # CLASS-AB INPUT (B3, right of trim_gm's tails)
    # M11 (A, gate on in) and M13 (B, gate on replica), ten units each
    set x0 325.0
    set units [list [list cal_nlvt4 $x0 {} vss {vss vss}]]
    set k 1
    foreach kind {A B B A A B B A A B B A A B B A A B B A} {
        set orientation [expr {$k < 11 ? {} : "h"}]
        if {$kind eq "A"} {
            lappend units [list cal_nlvt4 [expr {$x0 + 5.0 * $k}] $orientation in {sink_a vdd}]
        } else {
            lappend units [list cal_nlvt4 [expr {$x0 + 5.0 * $k}] $orientation replica {sink_b vdd}]
        }
        incr k
    }
    lappend units [list cal_nlvt4 [expr {$x0 + 105.0}] h vss {vss vss}]
    set y $b3
    set spans [shapes::row $y [list vss $rail_n] $units [dict create \
        sink_a [expr {$y + 1.6}] sink_b [expr {$y + 0.8}] vdd $y \
        in [expr {$y + 3.0}] replica [expr {$y + 3.8}]]]
    shapes::names $spans {sink_a sink_b}

    # RISERS
    shapes::riser 144.745 [expr {$b4 + 3.6}] [expr {$b1 + 5.4}]
    shapes::hwire m2 112.3 198.5 [expr {$b4 - 4.6}] 0.3
    shapes::riser 112.545 [expr {$b1 - 0.8}] [expr {$b4 - 4.6}]
    shapes::riser 366.0 [expr {$b1 - 0.8}] [expr {$b3 + 3.8}]
    shapes::riser 229.545 [expr {$b4 + 2.0}] [expr {$b2 - 3.0}]
    shapes::riser 250.745 [expr {$b4 + 2.0}] [expr {$b2 - 3.8}]
    shapes::hwire m2 211.7 283.3 [expr {$b4 - 3.0}] 0.3
    shapes::riser 212.0 [expr {$b2 - 0.35}] [expr {$b4 - 3.0}]
    shapes::hwire m2 233.4 315.1 [expr {$b2 + 0.35}] 0.3
    shapes::riser 314.8 [expr {$b2 + 0.35}] [expr {$b4 + 3.6}]

    # sink_a over trim_gm's tails, above their gate track, and sink_b along
    # B4 past its last unit
    shapes::riser 172.0 [expr {$b4 + 3.6}] [expr {$b3 + 4.6}]
    shapes::hwire m2 171.7 342.3 [expr {$b3 + 4.6}] 0.3
    shapes::riser 342.0 [expr {$b3 + 1.6}] [expr {$b3 + 4.6}]
    shapes::hwire m2 230.0 344.3 [expr {$b4 + 2.8}] 0.3
    shapes::riser 344.0 [expr {$b4 + 2.8}] [expr {$b3 + 0.8}]
    shapes::hwire m2 [expr {$x0 + 95.0}] 436.3 $b3 0.3
    shapes::riser 436.0 $b3 $rail_p
    shapes::stack 436.0 $rail_p 1 2
    shapes::riser 131.0 [expr {$b4 - 3.0}]
    shapes::vwire m3 131.0 $bottom [expr {$b4 - 3.0}] 0.3

    draw_cal_switch
    draw_cal_logic
}

# T-SWITCHES
# hold_p's switch above y = 0 and its mirror image for hold_n below, PMOS in
# one well across the middle. Columns from the left: M28 (v_mid, tee), M27
# (ota or v_mid, tee), M29 (tee, hold); the hold junctions are on the right,
# under a vss metal3 cover.
proc draw_cal_switch {} {
    namespace upvar ::plan bus bus
    set xs {4.0 5.4 6.8}
    foreach sign {1 -1} side {p n} {
        set n_orientation [expr {$sign > 0 ? {} : "v"}]
        set p_orientation [expr {$sign > 0 ? "v" : {}}]
        foreach x $xs {
            set terms [shapes::place cal_nswitch $n_orientation $x [expr {$sign * 3.2 - $sign * [shapes::middle cal_nswitch]}]]
            lassign [lindex [dict get $terms gates] 0] - gy1 - gy2
            # gate via set off the contact, clear of the column metal
            set n_gate($sign) [expr {($gy1 + $gy2) / 2.0 + $sign * 0.45}]
            set terms [shapes::place cal_pswitch $p_orientation $x [expr {$sign * 1.2 + $sign * [shapes::middle cal_pswitch]}]]
            lassign [lindex [dict get $terms gates] 0] - gy1 - gy2
            set p_gate($sign) [expr {($gy1 + $gy2) / 2.0}]
            foreach dx {-0.22 0.22} {
                shapes::rect li [expr {$x + $dx - 0.085}] [expr {$sign > 0 ? 1.2 : -3.2}] \
                    [expr {$x + $dx + 0.085}] [expr {$sign > 0 ? 3.2 : -1.2}]
            }
        }
        # tee
        foreach x {4.22 5.62 6.58} {
            shapes::mcon $x [expr {$sign * 2.2}]
        }
        shapes::hwire m1 4.22 6.58 [expr {$sign * 2.2}] 0.23
        shapes::name tee_$side m1 5.0 [expr {$sign * 2.2}]
        # hold node out to the metal4 drop
        shapes::mcon 7.02 [expr {$sign * 2.2}]
        shapes::hwire m1 7.02 10.0 [expr {$sign * 2.2}] 0.23
        shapes::via1 10.0 [expr {$sign * 2.2}]
        shapes::vwire m2 10.0 [expr {$sign * 2.2}] [expr {$sign * 3.0}] 0.5
        shapes::stack 10.0 [expr {$sign * 3.0}] 2 4
        # ota (hold_p side) or v_mid, and v_mid
        shapes::mcon 5.18 [expr {$sign * 2.7}]
        shapes::mcon 3.78 [expr {$sign * 1.7}]
        shapes::hwire m1 0.2 3.78 [expr {$sign * 1.7}] 0.23
        shapes::stack 0.2 [expr {$sign * 1.7}] 1 3
        if {$sign > 0} {
            shapes::hwire m1 -0.8 5.18 2.7 0.23
            shapes::stack -0.8 2.7 1 3
        } else {
            shapes::hwire m1 0.2 5.18 -2.7 0.23
            shapes::stack 0.2 -2.7 1 3
        }
        # NMOS gates to metal2
        foreach x $xs {
            shapes::vwire m1 $x [expr {$n_gate($sign) - $sign * 0.5}] $n_gate($sign) 0.29
            shapes::via1 $x $n_gate($sign)
        }
        # p-tap beside M29 and its cover
        foreach layer {psd li m1} {
            shapes::rect $layer 7.8 [expr {$sign * 2.7}] 8.4 [expr {$sign * 3.7}]
        }
        foreach layer {psc viali} {
            shapes::rect $layer 8.015 [expr {$sign * 2.9}] 8.185 [expr {$sign * 3.5}]
        }
        shapes::stack 8.1 [expr {$sign * 3.4}] 1 3
        shapes::rect m3 6.0 [expr {$sign * 0.8}] 8.4 [expr {$sign * 4.4}]
        shapes::rect m3 6.0 [expr {$sign * 3.8}] 11.2 [expr {$sign * 4.4}]
    }
    # NMOS gates out to the left on metal2, each side on its own, joined by the risers
    foreach sign {1 -1} {
        foreach x $xs turn {4.5 5.3 6.1} end {-2.0 -3.0 -4.0} {
            shapes::vwire m2 $x $n_gate($sign) [expr {$sign * $turn}] 0.3
            shapes::hwire m2 $end $x [expr {$sign * $turn}] 0.3
            shapes::via2 $end [expr {$sign * $turn}]
        }
    }
    # PMOS gates on metal2 from the middle of their straps: park_b, cal_b, sw_b
    foreach x $xs y {0.0 -1.0 1.0} end {2.2 1.4 3.2} {
        shapes::rect li [expr {$x - 0.085}] $p_gate(-1) [expr {$x + 0.085}] $p_gate(1)
        foreach sign {1 -1} {
            shapes::rect m1 [expr {$x - 0.145}] [expr {$p_gate($sign) - 0.16}] [expr {$x + 0.145}] [expr {$p_gate($sign) + 0.16}]
        }
        shapes::mcon $x 0.0
        shapes::via1 $x 0.0
        shapes::vwire m2 $x 0.0 $y 0.3
        shapes::hwire m2 $end $x $y 0.3
        shapes::via2 $end $y
    }
    # n-tap and well
    shapes::rect nwell 3.1 -1.85 8.65 1.85
    foreach layer {nsd li m1} {
        shapes::rect $layer 7.8 -1.5 8.4 1.5
    }
    foreach layer {nsc viali} {
        shapes::rect $layer 8.015 -1.3 8.185 1.3
    }
    shapes::via1 8.1 0.0
    shapes::hwire m2 8.1 9.15 0.0 0.5
    # carried on below the hold_n exit too, so that both hold nodes see vdd alike
    shapes::vwire m2 9.0 -2.6 10.95 0.3
    shapes::via1 9.0 10.7

    # HOLD ROUTES
    # metal4 from the switch and the pair gates (trim_gm) to the buses, over vss metal3
    foreach sign {1 -1} {
        shapes::rect m4 9.6 [expr {$sign * 2.6}] 40.4 [expr {$sign * 3.4}]
        shapes::rect m4 9.6 [expr {$sign * 2.6}] 10.4 [expr {$sign * ($bus + 1.0)}]
        shapes::rect m3 8.8 [expr {$sign * 3.8}] 11.2 [expr {$sign * 32.4}]
        # kept 1.6 um off the capacitor sheet
        shapes::rect m3 8.8 [expr {$sign * 26.0}] 45.9 [expr {$sign * 32.4}]
        # cut around this side's gate stacks only, each piece tied down by a tap stack
        set cuts [expr {$sign > 0 ? {10.65 24.35 25.65 39.35 40.65 45.9} : {10.65 29.35 30.65 34.35 35.65 45.9}}]
        foreach {x1 x2} $cuts {
            shapes::rect m3 $x1 [expr {$sign * 2.0}] $x2 [expr {$sign * 4.9}]
        }
        # pair taps under the shield
        shapes::tap psd 17.5 47.5 [expr {$sign * 4.6}]
        foreach x {20.0 32.5 45.0} {
            shapes::stack $x [expr {$sign * 4.6}] 1 3
        }
    }
}

# SWITCH LOGIC
# NMOS row below, PMOS row above, gate tracks between them
proc draw_cal_logic {} {
    namespace upvar ::plan left left
    set n_units {
        {cal {vss cal_b}} {preset {vss sw_b}} {cal {sw_b vss}} {sw_b {vss sw}} {preset {vss preset_b}}
        {preset_b {park nand_mid}} {sw {nand_mid vss}} {park {vss park_b}} {cal {vss enable_a}} {cal {vss enable_b}}}
    set p_units {
        {cal {vdd cal_b}} {preset {vdd nor_mid}} {cal {nor_mid sw_b}} {sw_b {vdd sw}} {preset {vdd preset_b}}
        {preset_b {park vdd}} {sw {vdd park}} {park {vdd park_b}}}
    set gates [dict create g:cal -1.2 g:preset -0.4 g:sw_b 0.4 g:preset_b 0.4 g:sw 0.4 g:park 0.4]
    set units {}
    set k 0
    foreach unit $n_units {
        set cell [expr {$k < 8 ? "cal_nlogic" : "cal_nenable"}]
        lappend units [list $cell [expr {-38.0 + 2.0 * $k}] {} {*}$unit]
        incr k
    }
    set spans [shapes::row -7.5 {vss -10.5} $units [dict merge $gates [dict create \
        cal_b -8.6 sw -8.6 nand_mid -8.6 enable_a -8.6 \
        sw_b -9.4 preset_b -9.4 park -9.4 park_b -9.4 enable_b -9.4]]]
    shapes::names $spans {cal_b sw sw_b preset_b park park_b}
    set units {}
    set k 0
    foreach unit $p_units {
        lappend units [list cal_plogic [expr {-38.0 + 2.0 * $k}] v {*}$unit]
        incr k
    }
    shapes::row 7.5 {vdd 10.7} $units [dict merge $gates [dict create \
        cal_b 8.8 nor_mid 8.8 sw 8.8 park 8.8 sw_b 9.6 preset_b 9.6 park_b 9.6]]

    # rails and well
    shapes::tap psd -39.0 -19.0 -10.5
    shapes::tap nsd -39.0 -23.0 10.7
    shapes::rect nwell -39.4 5.5 -22.6 11.4
    shapes::hwire m1 $::plan::vss_strap -39.0 -10.5 0.61
    shapes::hwire m1 $::plan::vdd_strap -39.0 10.7 0.61
    shapes::hwire m1 -23.0 9.25 10.7 0.61

    # gate and output risers, then out to the switches
    shapes::hwire m2 -34.22 -33.78 -9.4 0.3
    shapes::hwire m2 -33.78 -32.0 0.4 0.3
    shapes::hwire m2 -29.78 -28.0 0.4 0.3
    shapes::hwire m2 -24.0 -22.0 0.4 0.3
    shapes::hwire m2 -20.0 -16.0 -1.2 0.3
    shapes::riser -37.78 -8.6 8.8 12.2
    shapes::riser -33.78 -9.4 0.4 9.6 13.0
    shapes::riser -31.78 -8.6 8.8 13.8
    shapes::riser -26.0 0.4 13.8
    shapes::riser -29.78 -9.4 0.4 9.6
    shapes::riser -28.22 -9.4 8.8 15.4
    shapes::riser -22.0 0.4 15.4
    shapes::riser -23.78 -12.2 -9.4 9.6
    shapes::riser -16.0 -1.2 14.6
    foreach y {12.2 13.0 13.8 15.4} from {-37.78 -33.78 -31.78 -28.22} to {1.4 3.2 -4.0 -2.0} {
        shapes::hwire m2 $from $to $y 0.3
    }
    shapes::hwire m2 $left -3.0 14.6 0.3
    shapes::hwire m2 -23.78 2.2 -12.2 0.3
    shapes::riser 1.4 -1.0 12.2
    shapes::riser 3.2 1.0 13.0
    shapes::riser -4.0 -6.1 6.1 13.8
    shapes::riser -3.0 -5.3 5.3 14.6
    shapes::riser -2.0 -4.5 4.5 15.4
    shapes::riser 2.2 -12.2 0.0
    shapes::hwire m2 $left -36.0 -0.4 0.3

    # v_mid to the left edge, ota down to the band, enables down to the sinks
    shapes::riser 0.2 1.7 -1.7 -2.7 -20.0
    shapes::hwire m2 $left 0.2 -20.0 0.3
    shapes::riser -0.8 2.7 -33.9
    shapes::hwire m2 -0.8 190.345 -33.9 0.3
    shapes::riser 190.345 -33.9 [expr {$::plan::b2 + 0.35}]
    shapes::riser -21.78 -8.6 -50.6
    shapes::hwire m2 -21.78 145.655 -50.6 0.3
    shapes::riser 145.655 -50.6 [expr {$::plan::b4 + 2.8}]
    shapes::riser -19.78 -9.4 -51.5
    shapes::hwire m2 -19.78 166.855 -51.5 0.3
    shapes::riser 166.855 -51.5 [expr {$::plan::b4 + 2.0}]
}
