package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_records.tcl]

# SYNTHETIC RECORD
# Interval code 1 (overdue 1 s after a hold edge). cal spans are start and
# length in clock cycles; ready is high in hold from ready_delay after each
# hold edge, except from overdue_from until the next CAL. out sits error
# volts above vref in hold and at a rail in CAL.
proc record_rows {spans {ready_delay 0} {error 0.002} {overdue_from 1.1}} {
    set period $::model_records::clock_period
    set edges {}
    set windows {}
    foreach {start cycles} $spans {
        set stop [expr {$start + $cycles * $period}]
        lappend windows $start $stop
        lappend edges $start $stop [expr {$stop + $ready_delay}]
    }
    set times {}
    for {set step 0} {$step <= 5600} {incr step} {
        lappend times [expr {$step * 0.5e-3}]
    }
    foreach edge $edges {
        lappend times [expr {$edge - 1e-7}] $edge
    }
    set times [lsort -real -unique $times]

    set rows {}
    foreach time $times {
        set cal 0.0
        set ready 1.8
        set out [expr {0.9 + $error}]
        set last_stop {}
        foreach {start stop} $windows {
            if {$time >= $start && $time < $stop} {
                set cal 1.8
                set out 1.8
            }
            if {$time >= $stop} {
                set last_stop $stop
            }
        }
        if {$cal > 0 || $last_stop eq "" || $time < $last_stop + $ready_delay} {
            set ready 0.0
        }
        if {$time >= $overdue_from && $time < [lindex $windows 2]} {
            set ready 0.0
        }
        lappend rows [list $time $out 0.9 $cal 0.0 $ready 1.8 0.0]
    }
    return $rows
}

# power-up CAL, an overdue one at 2 s and a short one 0.5 s after it
proc normal_spans {} {
    list 0.0375 256 2.0 256 [expr {2.0 + 2304 * $::model_records::clock_period}] 48
}

proc rounded {recalibration} {
    set result {}
    dict for {key value} $recalibration {
        if {$value ne ""} {
            set value [format %.2f $value]
        }
        lappend result $key $value
    }
    return $result
}

test overdue-found {the late recalibration, its length and the next one's} -body {
    set found [model_records::overdue [record_rows [normal_spans] 0.003] 1]
    list [llength $found] [rounded [lindex $found 0]]
} -result {1 {start 2.00 cycles 256.00 ready_after 0.00 error 0.00 next_cycles 48.00}}

test overdue-ready {ready 3 ms after the hold edge reads as 3 ms} -body {
    set found [model_records::overdue [record_rows [normal_spans] 0.003] 1]
    format %.4f [expr {1000 * [dict get [lindex $found 0] ready_after]}]
} -result 3.0000

test overdue-ready-early {ready during the overdue CAL fails} -body {
    set recalibration [lindex [model_records::overdue [record_rows [normal_spans]] 1] 0]
    dict set recalibration ready_after -0.01
    model_records::overdue_failures $recalibration
} -match glob -result {{ready not after the hold edge*}}

test overdue-error {the held error after the overdue CAL, in volts} -body {
    set found [model_records::overdue [record_rows [normal_spans] 0 0.012] 1]
    format %.4f [dict get [lindex $found 0] error]
} -result 0.0120

test overdue-none {recalibrations inside two intervals are not overdue} -body {
    model_records::overdue [record_rows {0.0375 256 0.8 48 1.4 48}] 1
} -result {}

test overdue-pass {a full CAL, ready at its edge and out in the band pass} -body {
    model_records::overdue_failures [lindex [model_records::overdue [record_rows [normal_spans]] 1] 0]
} -result {}

test overdue-short {a 48-cycle overdue CAL fails} -body {
    set spans [list 0.0375 256 2.0 48 [expr {2.0 + 2096 * $::model_records::clock_period}] 48]
    model_records::overdue_failures [lindex [model_records::overdue [record_rows $spans] 1] 0]
} -match glob -result {{overdue CAL at 2.0000 s lasted 48.0 cycles, not 256}}

test overdue-band {out 40 mV from vref after the overdue CAL fails} -body {
    model_records::overdue_failures [lindex [model_records::overdue [record_rows [normal_spans] 0 0.04] 1] 0]
} -match glob -result {{out not within 30 mV of vref after the overdue CAL at 2.0000 s}}

test overdue-next-full {a full CAL after the overdue one fails} -body {
    set spans [list 0.0375 256 2.0 256 [expr {2.0 + 2304 * $::model_records::clock_period}] 256]
    model_records::overdue_failures [lindex [model_records::overdue [record_rows $spans] 1] 0]
} -match glob -result {{*lasted 256.0 cycles, not 48}}

test overdue-no-ready {ready that never rises after the overdue CAL fails} -body {
    set found [model_records::overdue [record_rows [normal_spans] 0 0.002 1.1] 1]
    set recalibration [lindex $found 0]
    dict set recalibration ready_after {}
    dict set recalibration error {}
    model_records::overdue_failures $recalibration
} -match glob -result {{ready not after the hold edge*} {out not within 30 mV*}}

cleanupTests
