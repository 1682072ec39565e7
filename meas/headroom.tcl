# Saturation margins from ngspice's `show m : vds vdsat id` tables
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]

namespace eval headroom {}

# SHOW TABLE
# Returns a dict: device -> {vds vdsat id}. Each block is a device row
# followed by rows of the same width; a short or missing row is an error.
proc headroom::read_show {path} {
    set text [text::slurp $path headroom]

    set table [dict create]
    set devices {}
    set rows [dict create]
    foreach line [concat [split $text \n] [list "BSIM-end"]] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set key [lindex $words 0]
        if {$key eq "device" || [string match "BSIM*" $key]} {
            headroom::flush $path $devices $rows table
            set devices {}
            set rows [dict create]
            if {$key eq "device"} {
                set devices [lrange $words 1 end]
            }
            continue
        }
        if {$key in {vds vdsat id}} {
            set values [lrange $words 1 end]
            if {[llength $values] != [llength $devices]} {
                error "headroom: $path: row $key does not match its devices"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "headroom: $path: not a number '$value' in row $key"
                }
            }
            dict set rows $key $values
        }
    }
    if {[dict size $table] == 0} {
        error "headroom: $path holds no device"
    }
    return $table
}

proc headroom::flush {path devices rows tableName} {
    upvar 1 $tableName table
    if {[llength $devices] == 0} {
        return
    }
    foreach key {vds vdsat id} {
        if {![dict exists $rows $key]} {
            error "headroom: $path: no $key row for [lindex $devices 0]"
        }
    }
    foreach device $devices vds [dict get $rows vds] vdsat [dict get $rows vdsat] id [dict get $rows id] {
        dict set table $device [list $vds $vdsat $id]
    }
}

# WORST MARGIN
# The smallest |vds| - vdsat over every device of every table, with its
# device and table. Tables are {label dict} pairs.
proc headroom::worst {tables} {
    set worst {}
    foreach {label table} $tables {
        dict for {device values} $table {
            lassign $values vds vdsat
            set margin [expr {abs($vds) - $vdsat}]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $device $label]
            }
        }
    }
    if {$worst eq ""} {
        error "headroom: no table to judge"
    }
    return $worst
}
