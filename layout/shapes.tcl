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
