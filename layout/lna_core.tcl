source layout/lna.tcl
source layout/lna_fb.tcl

namespace eval core {
    namespace path ::shapes
    variable gap 12.0      ;# between the two LNAs, for the feedback wires
    variable drop 1.0      ;# from the LNAs down to the string
    variable turn 5.0      ;# where the LNA ports leave their own layer
}

# Straight wire between two points on one axis, ends squared off by half its width
proc core::wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc core::level {layer} {
    regexp {(\d)$} $layer -> level
    return $level
}

proc core::stack {x y from to} {
    set low [expr {min([level $from], [level $to])}]
    set high [expr {max([level $from], [level $to])}]
    for {set level $low} {$level <= $high} {incr level} {
        wire m$level $x $y $x $y 0.5
    }
    foreach level [lrange {1 2 3} [expr {$low - 1}] [expr {$high - 2}]] {
        set half [dict get {1 0.13 2 0.14 3 0.16} $level]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc core::bbox {cell} {
    load $cell
    select top cell
    set units [units]
    units microns
    set values [box values]
    units {*}$units
    select clear
    return $values
}

proc core::place {cell name orientation x y} {
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [num $x]um [num $y]um
    identify $name
}

# Port of an LNA in the top cell; LNA B is the mirror image of LNA A about x = 0
proc core::lna_port {side name} {
    variable offset
    lassign [dict get $::lna_ports $name] layer x1 y1 x2 y2
    lassign $offset dx dy
    set x1 [expr {$x1 + $dx}]
    set x2 [expr {$x2 + $dx}]
    if {$side eq "b"} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    return [list $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
}

proc core::fb_port {name} {
    variable fb_dy
    lassign [dict get $::lna_fb_ports $name] layer x1 y1 x2 y2
    return [list $layer $x1 [expr {$y1 + $fb_dy}] $x2 [expr {$y2 + $fb_dy}]]
}

proc core::label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# CELLS
load lna
draw_lna
load lna_fb
draw_lna_fb

lassign [core::bbox lna] lna_x1 lna_y1 lna_x2 lna_y2
set lna_width [lindex [dict get $lna_ports vss] 3]
set reach [expr {$core::gap / 2.0 + max($lna_x2, $lna_width)}]
set core::offset [list -$reach 0.0]
set core::fb_dy [expr {min($lna_y1, 0.0) - $core::drop - $lna_fb::top}]

# The loop variant cuts each out wire between the follower and the string,
# so that a loop probe can sit in the cut; it is a cell of its own.
set core::cell [expr {[info exists loop_break] ? "lna_core_loop" : "lna_core"}]

# PLACEMENT
load $core::cell
core::place lna lna_a {} -$reach 0
core::place lna lna_b h $reach 0
core::place lna_fb lna_fb {} 0 $core::fb_dy

# FEEDBACK WIRES
# out on metal4 and inn on metal3, so that the two cross in the gap
foreach {side sign} {a -1 b 1} {
    foreach {pin fb_pin layer} [list out out_$side m4 inn fb_$side m3] {
        lassign [core::lna_port $side $pin] pin_layer x1 y1 x2 y2
        lassign [core::fb_port $fb_pin] - fx1 fy1 fx2 fy2
        set y [expr {($y1 + $y2) / 2.0}]
        set x_edge [expr {$sign > 0 ? $x1 : $x2}]
        set x_turn [expr {$sign * $core::turn}]
        set x_down [expr {($fx1 + $fx2) / 2.0}]
        set width [expr {$fx2 - $fx1}]
        shapes::rect $pin_layer $x_edge $y1 $x_turn $y2
        core::stack $x_turn $y $pin_layer $layer
        core::wire $layer $x_turn $y $x_down $y $width
        set left [expr {$x_down - $width / 2.0}]
        set right [expr {$x_down + $width / 2.0}]
        if {$pin eq "out" && [info exists loop_break]} {
            core::wire $layer $x_down $y $x_down [expr {$y - 2.0}] $width
            core::wire $layer $x_down [expr {$y - 4.0 - $width}] $x_down $fy2 $width
            set ret_$side [list $layer $left [expr {$y - 6.0}] $right [expr {$y - 5.0}]]
        } else {
            core::wire $layer $x_down $y $x_down $fy2 $width
        }
        if {$pin eq "out"} {
            set out_$side [list $layer $left [expr {$y - 2.0}] $right [expr {$y - 1.0}]]
        }
    }
}

# SUPPLIES
# Rails joined across the gap; the string's vss strip tied up to the vss rails
foreach rail {vdd vss} {
    lassign [core::lna_port a $rail] layer x1 y1 x2 y2
    shapes::rect $layer $x2 $y1 [expr {-$x2}] $y2
    set $rail [list $layer [expr {$x2 - 1.0}] $y1 [expr {-$x2 + 1.0}] $y2]
}
lassign [core::lna_port a vss] rail_layer - rail_y1
lassign [core::fb_port vss] strip_layer - strip_y1 - strip_y2
foreach x {-40 -10 10 40} {
    set x [expr {$x < 0 ? $x - $core::gap / 2.0 : $x + $core::gap / 2.0}]
    core::stack $x [expr {$rail_y1 + 0.2}] $rail_layer m1
    core::stack $x [expr {$strip_y2 - 0.2}] $strip_layer m1
    shapes::rect m1 [expr {$x - 1.0}] [expr {$strip_y2 - 0.4}] [expr {$x + 1.0}] [expr {$rail_y1 + 0.4}]
}

# PORTS
foreach {name port} [list \
        inp_a [core::lna_port a inp] inp_b [core::lna_port b inp] \
        out_a $out_a out_b $out_b \
        ibias_a [core::lna_port a ibias] ibias_b [core::lna_port b ibias] \
        vdd $vdd vss $vss] {
    core::label_port $name {*}$port
}
if {[info exists loop_break]} {
    core::label_port ret_a {*}$ret_a
    core::label_port ret_b {*}$ret_b
}

# OUTPUT
file mkdir build/layout
cd build/layout
foreach cell [list lna lna_fb $core::cell] {
    load $cell
    save $cell
}
gds write $core::cell
quit -noprompt
