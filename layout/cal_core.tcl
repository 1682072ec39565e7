source layout/shapes.tcl
source layout/cal_hold.tcl
source layout/trim_gm.tcl

# FLOORPLAN (um)
# The capacitor row sits at the top around y = 0 with the T-switches, their
# logic and trim_gm's pair to its left. The device rows B1 to B4 and the
# degeneration string run below it; cal_hold's class-AB input shares B3 with
# trim_gm's tails.
namespace eval plan {
    variable left -46.0
    variable bottom -79.0
    variable cap_x 80.0            ;# first capacitor unit, pitch 53
    variable array {47.5 483.8}    ;# metal3 sheet, 1.5 um beyond the dummy strips
    variable bus 28.5              ;# hold buses at +/- this height
    variable b1 -40.0              ;# PMOS, gates up
    variable rail_p -43.0          ;# n-tap shared by B1 and B2
    variable b2 -46.0              ;# PMOS, gates down
    variable b3 -55.5              ;# NMOS, gates up
    variable rail_n -58.5          ;# p-tap shared by B3 and B4
    variable b4 -63.0              ;# NMOS, gates down
    variable rail_string -69.0     ;# p-taps above and below the string
    variable rail_bottom -79.0
    variable resistor_x 169.58
    variable resistor_y {}
    variable vss_strap -44.0
    variable vdd_strap -42.8
    for {set k 0} {$k < 8} {incr k} {
        lappend resistor_y [expr {-71.5 - 0.83 * $k}]
    }
}

file mkdir build/layout
cd build/layout

# DEVICE CELLS
shapes::device cal_nlong4 nfet_01v8 {w 4 l 20 nf 1 guard 0 botc 0}
shapes::device cal_nlong2 nfet_01v8 {w 2 l 20 nf 1 guard 0 botc 0}
shapes::device cal_nlong1 nfet_01v8 {w 1 l 20 nf 1 guard 0 botc 0}
shapes::device cal_nthin nfet_01v8 {w 0.5 l 20 nf 1 guard 0 botc 0}
shapes::device cal_nlvt2 nfet_01v8_lvt {w 2 l 20 nf 1 guard 0 botc 0}
shapes::device cal_nlvt4 nfet_01v8_lvt {w 4 l 4 nf 1 guard 0 botc 0}
shapes::device cal_npair_lvt nfet_01v8_lvt {w 4 l 4 nf 1 guard 0 botc 0}
shapes::device cal_plvt4 pfet_01v8_lvt {w 4 l 20 nf 1 guard 0 botc 0}
shapes::device cal_plvt8 pfet_01v8_lvt {w 4 l 8 nf 1 guard 0 botc 0}
shapes::device cal_pshort pfet_01v8 {w 4 l 4 nf 1 guard 0 botc 0}
shapes::device cal_plong pfet_01v8 {w 1.5 l 20 nf 1 guard 0 botc 0}
shapes::device cal_nswitch nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 botc 0}
shapes::device cal_pswitch pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 botc 0}
shapes::device cal_nlogic nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 botc 0}
shapes::device cal_plogic pfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 botc 0}
shapes::device cal_nenable nfet_01v8 {w 1 l 0.15 nf 1 guard 0 botc 0}
shapes::device cal_cap cap_mim_m3_1 {w 50 l 50}
shapes::device cal_capd cap_mim_m3_1 {w 4 l 50}
shapes::device cal_res res_high_po_0p35 {l 304 nx 1 guard 0}

# LEAVES
# Each leaf is drawn in the core's own coordinates and placed at the origin
cellname create cal_caps
load cal_caps
draw_cal_caps
cellname create cal_hold
load cal_hold
draw_cal_hold
cellname create trim_gm
load trim_gm
draw_trim_gm

cellname create cal_core
load cal_core
foreach cell {cal_caps cal_hold trim_gm} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
}

# RAILS, WELLS AND STRAPS
namespace eval plan {
    shapes::rect nwell -44.6 [expr {$b2 - 4.3}] 433.0 [expr {$b1 + 6.0}]
    shapes::tap nsd -44.3 432.0 $rail_p
    shapes::hwire m1 436.0 -44.3 $rail_p 0.61
    shapes::tap psd -45.3 442.0 $rail_n
    shapes::tap psd 15.0 324.0 $rail_string
    shapes::tap psd 10.0 325.0 $rail_bottom
    foreach y [list $rail_string $rail_bottom] {
        shapes::hwire m1 -44.3 10.0 $y 0.61
    }
    foreach y [list $rail_bottom $rail_string $rail_n -10.5] {
        shapes::stack $vss_strap $y 1 3
    }
    shapes::vwire m3 $vss_strap [expr {$rail_bottom - 0.3}] 32.4 0.6
    shapes::rect m3 [expr {$vss_strap - 0.3}] 31.8 8.8 32.4
    foreach y [list $rail_p 10.7] {
        shapes::stack $vdd_strap $y 1 3
    }
    shapes::vwire m3 $vdd_strap [expr {$rail_p - 0.3}] 11.0 0.6

    # drive from the left edge into cal_hold (B4, then B3)
    shapes::hwire m2 $left 340.3 [expr {$b4 - 3.8}] 0.3
    shapes::riser 340.0 [expr {$b4 - 3.8}] [expr {$b3 + 3.0}]
}

# PORTS
proc label_port {name layer x1 y1 x2 y2} {
    shapes::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
namespace eval plan {
    set b [expr {$bottom - 0.8}]
    label_port drive m2 $left [expr {$b4 - 3.95}] [expr {$left + 1.0}] [expr {$b4 - 3.65}]
    label_port v_mid m2 $left -20.15 [expr {$left + 1.0}] -19.85
    label_port preset m2 $left -0.55 [expr {$left + 1.0}] -0.25
    label_port cal m2 $left 14.45 [expr {$left + 1.0}] 14.75
    label_port hold_p m4 [expr {[lindex $array 1] - 1.0}] [expr {$bus - 1.0}] [lindex $array 1] [expr {$bus + 1.0}]
    label_port hold_n m4 [expr {[lindex $array 1] - 1.0}] [expr {-$bus - 1.0}] [lindex $array 1] [expr {-$bus + 1.0}]
    label_port fix_a m3 -0.15 [expr {$bottom - 0.3}] 0.15 $bottom
    label_port fix_b m3 1.25 [expr {$b - 0.3}] 1.55 $b
    label_port ib_hold m3 130.85 [expr {$bottom - 0.3}] 131.15 $bottom
    label_port ib_trim m3 -3.15 [expr {$bottom - 0.3}] -2.85 $bottom
    label_port vdd m3 [expr {$vdd_strap - 0.3}] 0.0 [expr {$vdd_strap + 0.3}] 1.0
    label_port vss m3 [expr {$vss_strap - 0.3}] 20.0 [expr {$vss_strap + 0.3}] 21.0
}

# OUTPUT
foreach cell {cal_caps cal_hold trim_gm cal_core} {
    load $cell
    save $cell
}
gds write cal_core
quit -noprompt
