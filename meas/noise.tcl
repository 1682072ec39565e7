# Input-referred noise from ngspice's integrated noise totals
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]
source [file join [file dirname [info script]] wave.tcl]

namespace eval noise {}

# TOTALS
# Reads the "name = value" lines that `print all` writes in the noise2 plot
# into a dict. Every line must parse, and onoise_total must be there.
proc noise::read_totals {path} {
    set text [text::slurp $path noise]

    set totals [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value] || $value < 0} {
            error "noise: $path line $row: cannot read '$line'"
        }
        dict set totals $name $value
    }
    if {![dict exists $totals onoise_total]} {
        error "noise: $path has no onoise_total"
    }
    return $totals
}

# DEVICE TOTALS UNDER AN INSTANCE
# Output noise of each device inside the bench instance, in quadrature. A
# device's own lines (1overf, id, ...) extend its name and are left out.
proc noise::instance_total {totals instance} {
    set prefix "onoise_total.m.$instance."
    set names [lsearch -all -inline -glob [dict keys $totals] "$prefix*"]
    if {[llength $names] == 0} {
        error "noise: no device noise under $instance"
    }
    set sum 0.0
    foreach name $names {
        set part 0
        foreach other $names {
            if {$other ne $name && [string first "$other." $name] == 0} {
                set part 1
                break
            }
        }
        if {!$part} {
            set sum [expr {$sum + [dict get $totals $name] ** 2}]
        }
    }
    return [expr {sqrt($sum)}]
}

# LOUDEST DEVICES
# Output noise of each device, loudest first, as {device value} pairs. The
# device is named by its instance path, and devices under the listed bench
# instances are left out.
proc noise::contributors {totals count {instances {}}} {
    set devices {}
    dict for {name value} $totals {
        if {![string match "onoise_total.m.*" $name]} {
            continue
        }
        set parent [string range $name 0 [expr {[string last . $name] - 1}]]
        if {[dict exists $totals $parent]} {
            continue
        }
        set device [string range $parent [string length "onoise_total.m."] end]
        if {[lindex [split $device .] 0] in $instances} {
            continue
        }
        lappend devices [list $device $value]
    }
    return [lrange [lsort -real -decreasing -index 1 $devices] 0 [expr {$count - 1}]]
}

# NOISE BY BLOCK
# Output noise of every transistor and poly resistor, summed in power under
# the first instance below the readout and its partition levels (xdut.xzone
# and xdut.xshared, so xdut.xzone.xcore and so on), or under its bench
# instance when it lies outside the readout. A device's own lines (1overf,
# _thermal, ...) extend its name and are left out. Returns a dict of block
# and value.
proc noise::blocks {totals {readout xdut} {levels {xzone xshared}}} {
    set names {}
    dict for {name value} $totals {
        if {[regexp {^onoise_total(\.m|_r)\.(.+)$} $name]} {
            lappend names $name
        }
    }
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }

    set blocks [dict create]
    set paths [dict create]
    foreach name $names {
        set part 0
        for {set cut [expr {[string length $name] - 1}]} {$cut > 0} {incr cut -1} {
            if {[string index $name $cut] in {. _}
                    && [dict exists $known [string range $name 0 [expr {$cut - 1}]]]} {
                set part 1
                break
            }
        }
        if {$part} {
            continue
        }
        regexp {^onoise_total(?:\.m|_r)\.(.+)$} $name -> path
        set path [split $path .]
        set depth 0
        if {[lindex $path 0] eq $readout && [llength $path] > 2} {
            set depth 1
            if {[lindex $path 1] in $levels && [llength $path] > 3} {
                set depth 2
            }
        }
        set block [lindex $path $depth]
        set where [join [lrange $path 0 $depth] .]
        if {[dict exists $paths $block] && [dict get $paths $block] ne $where} {
            error "noise: block $block lies under both [dict get $paths $block] and $where"
        }
        dict set paths $block $where
        dict set blocks $block [expr {([dict exists $blocks $block] ? [dict get $blocks $block] : 0.0)
            + [dict get $totals $name] ** 2}]
    }
    if {[dict size $blocks] == 0} {
        error "noise: no device noise in the totals"
    }
    dict for {block power} $blocks {
        dict set blocks $block [expr {sqrt($power)}]
    }
    return $blocks
}

# INPUT-REFERRED NOISE
# Output noise without the listed bench instances, over the mean band gain.
proc noise::input_referred {totals instances gain} {
    if {$gain <= 0} {
        error "noise: gain must be positive"
    }
    set total [dict get $totals onoise_total]
    set own 0.0
    foreach instance $instances {
        set own [expr {$own + [noise::instance_total $totals $instance] ** 2}]
    }
    set rest [expr {$total ** 2 - $own}]
    if {$rest < 0} {
        error "noise: bench devices exceed the total output noise"
    }
    return [expr {sqrt($rest) / $gain}]
}

# MEAN GAIN OF A wrdata FILE
proc noise::mean_gain {path} {
    set samples [wave::read $path]
    set sum 0.0
    set count 0
    foreach {frequency value} $samples {
        set sum [expr {$sum + $value}]
        incr count
    }
    return [expr {$sum / $count}]
}
