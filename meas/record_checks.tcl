# Checks of a long model record: output range, recalibration starts and ready
# usage: tclsh meas/record_checks.tcl WAVE INTERVAL ?--rails LOW HIGH?
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]

namespace eval record {
    variable columns {out vref cal preset ready quiet input}

    variable band 0.03        ;# out from vref after a hold edge, ready and no input, V
    variable settle 1e-3      ;# the band holds from this long after a hold edge, s
    variable window 20e-3     ;# ... to this long after it, as cal_error is taken, s
    variable logic 0.8        ;# logic threshold, half the lowest supply, V
    variable still 1e-3       ;# pixel rise below which no input is present, K
    variable latency 1e-3     ;# quiet passes two flops before the logic sees it, s
    variable grace 1e-3       ;# ready may lag the overdue count by this, s
    variable repeat_window 0.5  ;# quiet low this long after a recalibration's hold edge repeats it, s
    variable repeat_delay 2e-3  ;# the repeat starts this soon after quiet returns, s
}

# READ
# wrdata writes a time column before each vector. Returns rows of time and
# the seven values; a missing file, a short row, a word, time columns that
# disagree or time that does not rise is an error.
proc record::read {path} {
    variable columns
    set text [text::slurp $path record]
    set width [expr {2 * [llength $columns]}]

    set rows {}
    set previous {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $width} {
            error "record: $path line $number: expected $width columns, got [llength $line]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "record: $path line $number: not a number: '$value'"
            }
        }
        set time [lindex $line 0]
        set row [list $time]
        foreach {stamp value} $line {
            if {$stamp != $time} {
                error "record: $path line $number: time columns disagree"
            }
            lappend row $value
        }
        if {$previous ne "" && $time <= $previous} {
            error "record: $path line $number: time does not rise"
        }
        set previous $time
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "record: $path holds fewer than two rows"
    }
    return $rows
}

# EDGES
# Times at which a column crosses the logic threshold, interpolated between
# rows. direction is rise or fall.
proc record::edges {rows name direction} {
    variable columns
    variable logic
    set index [expr {[lsearch -exact $columns $name] + 1}]

    set times {}
    set last {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $index]
        if {$last ne ""} {
            lassign $last time0 value0
            set rising [expr {$value0 < $logic && $value >= $logic}]
            set falling [expr {$value0 >= $logic && $value < $logic}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                lappend times [expr {$time0 + ($logic - $value0) / ($value - $value0) * ($time - $time0)}]
            }
        }
        set last [list $time $value]
    }
    return $times
}

# Value of a column at a time, linear between rows and held beyond the ends
proc record::value_at {rows times name time} {
    variable columns
    set column [expr {[lsearch -exact $columns $name] + 1}]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        return [lindex $rows 0 $column]
    }
    if {$index >= [llength $rows] - 1} {
        return [lindex $rows end $column]
    }
    lassign [lindex $rows $index] time0
    lassign [lindex $rows [expr {$index + 1}]] time1
    set value0 [lindex $rows $index $column]
    set value1 [lindex $rows [expr {$index + 1}] $column]
    return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
}

# STRETCHES
# Adds one failure for each run of rows after start_time at which the test
# holds, with its first and last time.
proc record::stretches {rows start_time test message} {
    set failures {}
    set first {}
    set last {}
    foreach row $rows {
        lassign $row time out vref cal preset ready quiet input
        if {$time > $start_time && [expr $test]} {
            if {$first eq ""} {
                set first $time
            }
            set last $time
        } elseif {$first ne ""} {
            lappend failures [format "%s from %.4f s to %.4f s" $message $first $last]
            set first {}
        }
    }
    if {$first ne ""} {
        lappend failures [format "%s from %.4f s to %.4f s" $message $first $last]
    }
    return $failures
}

# HELD ERROR
# The largest distance of out from vref, in V, over the rows from settle to
# window after each hold edge, with ready high and no input; empty if there
# are none. Between those windows out drifts, and only the rails judge it.
proc record::held_error {rows holds} {
    variable logic
    variable still
    variable settle
    variable window
    set worst {}
    foreach row $rows {
        lassign $row time out vref cal preset ready quiet input
        if {$ready < $logic || abs($input) >= $still} {
            continue
        }
        foreach hold $holds {
            if {$time >= $hold + $settle && $time <= $hold + $window} {
                set error [expr {abs($out - $vref)}]
                if {$worst eq "" || $error > $worst} {
                    set worst $error
                }
                break
            }
        }
    }
    return $worst
}

# CHECK
# Returns the failed checks of a record at an interval code (0 to 7), each a
# line of text, the count of recalibrations, the held error, the rail
# stretches with ready low and the count of repeats that were due.
proc record::check {rows interval rail_low rail_high} {
    variable band
    variable logic
    variable still
    variable latency
    variable grace
    if {![string is integer -strict $interval] || $interval < 0 || $interval > 7} {
        error "record: interval code must be 0 to 7, got '$interval'"
    }
    if {$rail_low >= $rail_high} {
        error "record: the low rail must lie below the high rail"
    }

    set holds [edges $rows cal fall]
    if {[llength $holds] == 0} {
        return [list [list "no hold edge: cal never falls"] 0 {} {} 0]
    }
    set first_hold [lindex $holds 0]
    set failures {}
    set held [held_error $rows $holds]
    if {$held eq ""} {
        lappend failures "ready never high with no input just after a hold edge"
    }

    # OUTPUT RANGE
    # Once a recalibration is overdue ready is low, and out may then drift to
    # a rail; that is reported, and only a rail while ready is high fails.
    lappend failures {*}[stretches $rows $first_hold \
        "\$ready >= $logic && (\$out < $rail_low || \$out > $rail_high)" "out on a rail while ready"]
    set blind [stretches $rows $first_hold \
        "\$ready < $logic && (\$out < $rail_low || \$out > $rail_high)" "out on a rail with ready low"]
    variable settle
    variable window
    foreach hold $holds {
        set worst [held_error $rows [list $hold]]
        if {$worst ne "" && $worst > $band} {
            lappend failures [format "out %.1f mV from vref, more than %.1f mV, after the hold edge at %.4f s" \
                [expr {$worst * 1000}] [expr {$band * 1000}] $hold]
        }
    }

    # RECALIBRATION STARTS
    # quiet must have been high within the latency before cal rose
    set times [lmap row $rows {lindex $row 0}]
    set starts {}
    foreach start [edges $rows cal rise] {
        if {$start <= $first_hold} {
            continue
        }
        lappend starts $start
        set opens [expr {$start - $latency}]
        set quiet_seen [expr {[value_at $rows $times quiet $opens] >= $logic
            || [value_at $rows $times quiet $start] >= $logic}]
        for {set index [expr {[lsearch -sorted -real -bisect $times $opens] + 1}]} \
                {$index < [llength $rows] && [lindex $times $index] < $start} {incr index} {
            if {[lindex $rows $index 6] >= $logic} {
                set quiet_seen 1
            }
        }
        if {!$quiet_seen} {
            lappend failures [format "recalibration started at %.4f s while quiet was low" $start]
        }
    }

    # OVERDUE
    # With no recalibration within two intervals of a hold edge, ready must
    # be low from then until the next one starts.
    if {$interval > 0} {
        set late [expr {2 * 0.5 * $interval}]
        set end [lindex $times end]
        foreach hold $holds {
            set next $end
            foreach start $starts {
                if {$start > $hold} {
                    set next $start
                    break
                }
            }
            set from [expr {$hold + $late + $grace}]
            if {$next <= $from} {
                continue
            }
            for {set index [expr {[lsearch -sorted -real -bisect $times $from] + 1}]} \
                    {$index < [llength $rows] && [lindex $times $index] < $next} {incr index} {
                if {[lindex $rows $index 5] >= $logic} {
                    lappend failures [format "ready high at %.4f s, a recalibration overdue since %.4f s" \
                        [lindex $times $index] [expr {$hold + $late}]]
                    break
                }
            }
        }
    }

    # REPEATS
    set repeats [repeats $rows $times $holds $starts]
    lappend failures {*}[lindex $repeats 1]
    return [list $failures [llength $starts] $held $blind [lindex $repeats 0]]
}

# REPEATS
# A recalibration during whose window quiet is low must start again within
# repeat_delay of quiet's next rise. heron_seq takes three clock cycles
# (0.73 ms), while its next retry comes 0.25 s later. The window is trimmed by
# the latency at both ends, so that quiet falling at its very edge is not
# judged. Returns the number of repeats that were due and the failures.
proc record::repeats {rows times holds starts} {
    variable logic
    variable latency
    variable repeat_window
    variable repeat_delay
    set quiet_rises [edges $rows quiet rise]
    set end [lindex $times end]

    set due 0
    set failures {}
    foreach hold [lrange $holds 1 end] {
        set low {}
        set from [expr {$hold + $latency}]
        set to [expr {$hold + $repeat_window - $latency}]
        for {set index [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]} \
                {$index < [llength $rows] && [lindex $times $index] <= $to} {incr index} {
            if {[lindex $times $index] >= $from && [lindex $rows $index 6] < $logic} {
                set low [lindex $times $index]
                break
            }
        }
        if {$low eq ""} {
            continue
        }
        set back {}
        foreach rise $quiet_rises {
            if {$rise > $low} {
                set back $rise
                break
            }
        }
        if {$back eq "" || $back + $repeat_delay > $end} {
            continue
        }
        incr due
        set repeated 0
        foreach start $starts {
            if {$start > $back && $start <= $back + $repeat_delay} {
                set repeated 1
            }
        }
        if {!$repeated} {
            lappend failures [format "recalibration with hold edge at %.4f s not repeated within %.1f ms of quiet returning at %.4f s" \
                $hold [expr {$repeat_delay * 1000}] $back]
        }
    }
    return [list $due $failures]
}

proc record::main {argv} {
    set rails {0.15 1.65}
    lassign $argv path interval
    set rest [lrange $argv 2 end]
    if {$path eq "" || $interval eq ""} {
        puts stderr "usage: record_checks.tcl WAVE INTERVAL ?--rails LOW HIGH?"
        exit 2
    }
    if {[llength $rest] > 0} {
        if {[lindex $rest 0] ne "--rails" || [llength $rest] != 3} {
            puts stderr "usage: record_checks.tcl WAVE INTERVAL ?--rails LOW HIGH?"
            exit 2
        }
        set rails [lrange $rest 1 2]
    }
    if {[catch {
        set rows [read $path]
        lassign [check $rows $interval {*}$rails] failures starts held blind repeats
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach failure $failures {
        puts "failed: $failure"
    }
    foreach stretch $blind {
        puts "seen: $stretch"
    }
    puts "record_recalibrations = $starts"
    puts "record_repeats = $repeats"
    if {$held ne ""} {
        puts [format "record_held_error_mv = %.2f" [expr {$held * 1000}]]
    }
    puts "record_failures = [llength $failures]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    record::main $argv
}
