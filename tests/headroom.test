package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. meas headroom.tcl]

proc margin_mv {worst} {
    format %.1f [expr {[lindex $worst 0] * 1000}]
}

# HEADROOM::READ_SHOW
test show-blocks {every device of every block is read} -body {
    dict size [headroom::read_show [file join $cases show_array_bias.txt]]
} -result 8

test show-values {a device keeps its own column} -body {
    dict get [headroom::read_show [file join $cases show_two_a.txt]] m.x1.xmb.msky130_fd_
} -result {-0.200 0.120 1.0e-06}

test show-short-row {a row shorter than its device row fails} -body {
    headroom::read_show [file join $cases show_short_row.txt]
} -returnCodes error -match glob -result {*row vds does not match its devices}

test show-no-vdsat {a block without vdsat fails} -body {
    headroom::read_show [file join $cases show_no_vdsat.txt]
} -returnCodes error -match glob -result {*no vdsat row*}

test show-missing {a missing table fails} -body {
    headroom::read_show [file join $cases no_such_show.txt]
} -returnCodes error -match glob -result {headroom: cannot read*}

# HEADROOM::WORST
test worst-order-a {the smaller margin wins, listed second} -body {
    set worst [headroom::worst [list a [headroom::read_show [file join $cases show_two_a.txt]]]]
    list [margin_mv $worst] [lindex $worst 1]
} -result {80.0 m.x1.xmb.msky130_fd_}

test worst-order-b {the smaller margin wins, listed first} -body {
    set worst [headroom::worst [list b [headroom::read_show [file join $cases show_two_b.txt]]]]
    list [margin_mv $worst] [lindex $worst 1]
} -result {80.0 m.x1.xmb.msky130_fd_}

test worst-across-tables {the worst table is named} -body {
    set low [dict create m.x9 {0.15 0.12 1e-6}]
    set high [dict create m.x9 {0.50 0.12 1e-6}]
    lindex [headroom::worst [list high $high low $low]] 2
} -result low

test worst-pmos-sign {a negative vds counts by its magnitude} -body {
    margin_mv [headroom::worst [list p [dict create m.xp {-0.25 0.10 1e-6}]]]
} -result 150.0

test worst-none {no table fails} -body {
    headroom::worst {}
} -returnCodes error -result {headroom: no table to judge}

cleanupTests
