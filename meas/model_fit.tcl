# Model parameters from the block simulations of the model bench
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]

namespace eval modelfit {}

# FIGURES OF A LOG
# The "name = number" lines of an ngspice log as a dict. Every name asked
# for must be there with a number; a later line of the same name wins, as a
# failed meas prints an empty value after an earlier good one.
proc modelfit::figures {path names} {
    set text [text::slurp $path modelfit]

    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_-]*) = (.*)$} $line -> name value]} {
            dict set found $name [string trim $value]
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "modelfit: $path has no $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            error "modelfit: $path: $name is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# NOISE DENSITY
# Reads wrdata rows of frequency, total output density and the two arrays'
# densities (each with its own frequency column), takes the arrays out and
# refers the rest to the input by gain. Returns frequency and input density
# pairs.
proc modelfit::input_density {path gain} {
    set text [text::slurp $path modelfit]
    if {$gain <= 0} {
        error "modelfit: gain must be positive"
    }

    set points {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 6} {
            error "modelfit: $path line $row: expected six columns"
        }
        lassign $line frequency total - array_a - array_b
        foreach value [list $frequency $total $array_a $array_b] {
            if {![string is double -strict $value] || $value < 0} {
                error "modelfit: $path line $row: cannot read '$value'"
            }
        }
        set power [expr {$total**2 - $array_a**2 - $array_b**2}]
        if {$power <= 0} {
            error "modelfit: $path line $row: the arrays exceed the total"
        }
        lappend points $frequency [expr {sqrt($power) / $gain}]
    }
    if {[llength $points] < 4} {
        error "modelfit: $path holds fewer than two frequencies"
    }
    return $points
}

# Least-squares fit of S(f) = flicker^2 / f + white^2 to density pairs.
# Returns white and flicker (V/sqrt(Hz), flicker at 1 Hz). A negative white
# term is dropped and the flicker term fitted alone.
proc modelfit::noise_fit {points} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach {frequency density} $points {
        set x [expr {1.0 / $frequency}]
        set y [expr {$density**2}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $det <= 0} {
        error "modelfit: noise fit needs two frequencies"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    if {$offset < 0} {
        set offset 0.0
        set slope [expr {$sxy / $sxx}]
    }
    if {$slope < 0} {
        error "modelfit: noise density rises with frequency"
    }
    return [list [expr {sqrt($offset)}] [expr {sqrt($slope)}]]
}

# LEAKAGE
# A straight line through the differential leakage at two hold differences.
# Returns the leakage at zero difference and the slope.
proc modelfit::leak_line {diff_1 leak_1 diff_2 leak_2} {
    if {$diff_1 == $diff_2} {
        error "modelfit: leakage points share one hold difference"
    }
    set slope [expr {($leak_1 - $leak_2) / ($diff_1 - $diff_2)}]
    return [list [expr {$leak_1 - $slope * $diff_1}] $slope]
}

# The model's i_leak and g_leak, signed as the current into hold_p less that
# into hold_n, from two held points. Each point is the hold difference and the
# currents that the holding sources feed into hold_p and hold_n. A source feeds
# in what the node's devices draw out, so its current enters with a minus
# sign. mismatch is drawn out of hold_p on top, as in the drift bench.
proc modelfit::hold_leakage {point_1 point_2 mismatch} {
    set lines {}
    foreach point [list $point_1 $point_2] {
        if {[llength $point] != 3} {
            error "modelfit: a leakage point is a hold difference and two source currents, got '$point'"
        }
        lassign $point diff fed_p fed_n
        foreach value [list $diff $fed_p $fed_n] {
            if {![string is double -strict $value]} {
                error "modelfit: leakage value '$value' is not a number"
            }
        }
        lappend lines $diff [expr {-($fed_p - $fed_n) - $mismatch}]
    }
    return [leak_line {*}$lines]
}

# HOLD MOVE
# The miss of the model's signed move of out over a hold against the
# transistors', in percent of its allowance: the larger of share of the
# transistors' move and floor (mV). A move of the wrong sign misses by more
# than twice the allowance.
proc modelfit::move_miss {readout model {share 0.25} {floor 3.0}} {
    foreach value [list $readout $model] {
        if {![string is double -strict $value]} {
            error "modelfit: hold move '$value' is not a number"
        }
    }
    set allowance [expr {max($share * abs($readout), $floor)}]
    if {$allowance <= 0} {
        error "modelfit: the hold move allowance must be positive"
    }
    return [expr {100.0 * abs($model - $readout) / $allowance}]
}

# MODEL CARD
# One .model line, in the order given.
proc modelfit::card {name type parameters} {
    set line ".model $name $type"
    foreach {key value} $parameters {
        if {![string is double -strict $value]} {
            error "modelfit: parameter $key is '$value'"
        }
        append line [format " %s=%.6g" $key $value]
    }
    return $line
}
