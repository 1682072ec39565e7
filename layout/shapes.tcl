namespace eval shapes {}

proc shapes::num {value} {
    return [format %.3f $value]
}

# Rectangle between two corners given in either order, in um
proc shapes::rect {layer x1 y1 x2 y2} {
    set xs [lsort -real [list $x1 $x2]]
    set ys [lsort -real [list $y1 $y2]]
    box values [num [lindex $xs 0]]um [num [lindex $ys 0]]um \
        [num [lindex $xs 1]]um [num [lindex $ys 1]]um
    paint $layer
}

# DEVICE CELLS
# Each kit device is drawn once in a cell of its own and placed by instance.
# The terminals are read back from the saved cell: source and drain columns
# {x ylo yhi} and gate contacts {x1 y1 x2 y2}, in the cell's own um.
namespace eval shapes {
    variable devices [dict create]
}

proc shapes::device {name type params} {
    variable devices
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
    save $name
    dict set devices $name [terminals $name.mag]
}

proc shapes::terminals {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set scale 0.01
    set layer ""
    set rects [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    set contacts [expr {[dict exists $rects viali] ? [dict get $rects viali] : {}}]
    set cols {}
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $rects $layer]} continue
        foreach r [dict get $rects $layer] {
            lassign $r x1 y1 x2 y2
            lappend cols [list [expr {($x1 + $x2) / 2.0}] $y1 $y2 [covered $r $contacts]]
        }
    }
    set gates {}
    foreach r [expr {[dict exists $rects polycont] ? [dict get $rects polycont] : {}}] {
        lappend gates [concat $r [covered $r $contacts]]
    }
    return [dict create cols [lsort -real -index 0 $cols] gates [lsort -real -index 0 $gates]]
}

# 1 if a contact to metal1 lies on the rectangle
proc shapes::covered {r contacts} {
    lassign $r x1 y1 x2 y2
    foreach c $contacts {
        lassign $c cx1 cy1 cx2 cy2
        if {$cx1 < $x2 && $cx2 > $x1 && $cy1 < $y2 && $cy2 > $y1} {
            return 1
        }
    }
    return 0
}

# Instance of a device cell with its origin at (x, y); orientation {} h v or 180.
# Returns the terminals in the parent's um, in the cell's own order.
proc shapes::place {cell orientation x y} {
    variable devices
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [num $x]um [num $y]um
    set sx [expr {$orientation in {h 180} ? -1 : 1}]
    set sy [expr {$orientation in {v 180} ? -1 : 1}]
    set cols {}
    foreach col [dict get $devices $cell cols] {
        lassign $col xc y1 y2 metal
        lappend cols [list [expr {$x + $sx * $xc}] {*}[lsort -real [list [expr {$y + $sy * $y1}] [expr {$y + $sy * $y2}]]] $metal]
    }
    set gates {}
    foreach gate [dict get $devices $cell gates] {
        lassign $gate x1 y1 x2 y2 metal
        lassign [lsort -real [list [expr {$x + $sx * $x1}] [expr {$x + $sx * $x2}]]] px1 px2
        lassign [lsort -real [list [expr {$y + $sy * $y1}] [expr {$y + $sy * $y2}]]] py1 py2
        lappend gates [list $px1 $py1 $px2 $py2 $metal]
    }
    return [dict create cols $cols gates $gates]
}

# Centre of the diffusion of a device cell, from its columns
proc shapes::middle {cell} {
    variable devices
    lassign [lindex [dict get $devices $cell cols] 0] - y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Net name on a leaf's wire at a point, so that the flat extraction names an
# inner net by its schematic name
proc shapes::name {net layer x y} {
    box values [num $x]um [num $y]um [num $x]um [num $y]um
    label $net c $layer
}

# The same for tracks that shapes::row returned, at the left end of each
proc shapes::names {spans nets} {
    foreach net $nets {
        lassign [dict get $spans $net] x1 - y
        name $net m2 $x1 $y
    }
}

# WIRES AND VIAS
proc shapes::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc shapes::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc shapes::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc shapes::via1 {x y} {
    square m1 $x $y 0.25
    square m2 $x $y 0.25
    square via1 $x $y 0.13
}

proc shapes::via2 {x y} {
    square m2 $x $y 0.3
    square m3 $x $y 0.3
    square via2 $x $y 0.16
}

proc shapes::via3 {x y} {
    square m3 $x $y 0.35
    square m4 $x $y 0.35
    square via3 $x $y 0.2
}

# li to metal1, on li that is already there
proc shapes::mcon {x y} {
    square m1 $x $y 0.145
    square viali $x $y 0.085
}

# Via stack from metal1 up to metal4, or any part of it
proc shapes::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
}

# Tap strip along x with its metal1 rail: type psd or nsd
proc shapes::tap {type x1 x2 y} {
    set contact [dict get {psd psc nsd nsc} $type]
    foreach layer [list $type li m1] {
        rect $layer $x1 [expr {$y - 0.305}] $x2 [expr {$y + 0.305}]
    }
    foreach layer [list $contact viali] {
        rect $layer [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    }
}

# ROWS
# A row of units: {cell x orientation gate_nets col_nets}. Gates reach their
# tracks by a metal1 stub, columns by a via where the track crosses them or by
# an extension of their own layer. A column on the rail net runs onto the rail,
# and a column on its own gate's net is bridged to the gate at the near end.
# Tracks are metal2, {net y}; a gate takes g:net when the row has one.
# Returns each track's span {x1 x2 y}.
proc shapes::row {y rail units tracks} {
    lassign $rail rail_net rail_y
    set xs [dict create]
    foreach unit $units {
        lassign $unit cell x orientation gate_nets col_nets
        set up [expr {$orientation in {{} h} ? 1 : -1}]
        set terms [place $cell $orientation $x [expr {$y - $up * [middle $cell]}]]

        foreach gate [dict get $terms gates] net $gate_nets {
            lassign $gate gx1 gy1 gx2 gy2 metal
            set gx [expr {($gx1 + $gx2) / 2.0}]
            set gy [expr {($gy1 + $gy2) / 2.0}]
            if {!$metal} {
                mcon $gx $gy
            }
            foreach col [dict get $terms cols] col_net $col_nets {
                if {$col_net ne $net} continue
                lassign $col cx cy1 cy2 col_metal
                set right [expr {$cx > $gx2}]
                set near [expr {$right ? $gx2 - 0.3 : $gx1 + 0.3}]
                set end [expr {$up > 0 ? $cy2 - 0.1 : $cy1 + 0.1}]
                set outer [expr {$up > 0 ? $gy2 + 0.03 : $gy1 - 0.03}]
                if {!$col_metal} {
                    set end [expr {$up > 0 ? $cy2 - 0.085 : $cy1 + 0.085}]
                    mcon $cx $end
                }
                if {!$metal} {
                    mcon [expr {$right ? $gx2 - 0.1 : $gx1 + 0.1}] $gy
                }
                rect m1 $near $end [expr {$cx + ($right ? 0.145 : -0.145)}] $outer
            }
            set key [expr {[dict exists $tracks g:$net] ? "g:$net" : $net}]
            if {[dict exists $tracks $key]} {
                set ty [dict get $tracks $key]
                vwire m1 $gx $gy $ty 0.3
                via1 $gx $ty
                dict lappend xs $key $gx
            }
        }

        # Columns closer than 1 um run out on li, so that a via pad clears the next one
        set cols [dict get $terms cols]
        set narrow [expr {[llength $cols] > 1 && abs([lindex $cols 1 0] - [lindex $cols 0 0]) < 1.0}]
        foreach col $cols net $col_nets {
            lassign $col cx cy1 cy2 metal
            if {$narrow} {
                set metal 0
            }
            set layer [expr {$metal ? "m1" : "li"}]
            set width [expr {$metal ? 0.23 : 0.17}]
            if {$net eq $rail_net} {
                set end [expr {$rail_y < $cy1 ? $cy1 : $cy2}]
                vwire $layer $cx $end $rail_y $width
            }
            if {![dict exists $tracks $net] || $net in $gate_nets} continue
            set ty [dict get $tracks $net]
            if {!$metal || $ty < $cy1 + 0.2 || $ty > $cy2 - 0.2} {
                set end [expr {$ty < $cy1 ? $cy1 : $cy2}]
                set over [expr {$metal ? 0.0 : ($ty < $cy1 ? -0.1 : 0.1)}]
                vwire $layer $cx $end [expr {$ty + $over}] $width
            }
            if {!$metal} {
                mcon $cx $ty
            }
            via1 $cx $ty
            dict lappend xs $net $cx
        }
    }
    set spans [dict create]
    dict for {net list} $xs {
        set ty [dict get $tracks $net]
        set x1 [tcl::mathfunc::min {*}$list]
        set x2 [tcl::mathfunc::max {*}$list]
        hwire m2 [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $ty 0.3
        dict set spans $net [list $x1 $x2 $ty]
    }
    return $spans
}

# Metal3 riser with a via2 at each of the given heights
proc shapes::riser {x args} {
    set ys [lsort -real $args]
    vwire m3 $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.3
    foreach y $ys {
        via2 $x $y
    }
}
