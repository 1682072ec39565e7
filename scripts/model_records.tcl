# Long records of the model with heron_seq, too long for CI. Each record's
# output, failures too, is kept in OUTDIR/model_record_NAME.txt with the
# command and commit, and --plot draws the interval 7 record. The model bench
# sources this file for the stimulus of the record that it runs itself.
# usage: tclsh scripts/model_records.tcl OUTDIR ?--params FILE? ?--corner NAME? ?--work DIR? ?--plot PNG? ?NAME ...?
source [file join [file dirname [info script]] model_deck.tcl]
source [file join [file dirname [info script]] .. meas runlog.tcl]
source [file join [file dirname [info script]] .. meas record_checks.tcl]

namespace eval model_records {
    variable clock_period 244.140625e-6
    variable chop_level 0.06    ;# settled pixel rise, 60 uV at the array
    variable hand_level 0.06
    variable edge_cycles 4      ;# edge timing slack of the record's 0.5 ms rows, in clock cycles
}

# STIMULUS
# Pixel power is a PWL in kelvin of settled rise. A hand pulse ramps in, stays
# for 0.3 s less the ramp and ramps out. quiet falls as the pixel sees a
# change, chop or hand, and returns 0.4 s after it ends, once the 88 ms pole
# has let the pixel cool.
proc model_records::pwl {name plus minus points} {
    set text "$name $plus $minus pwl("
    set count 0
    set previous -1
    foreach {time value} $points {
        if {$time <= $previous} {
            error "model_records: $name: time $time does not follow $previous"
        }
        set previous $time
        if {$count > 0 && $count % 6 == 0} {
            append text "\n+ "
        } elseif {$count > 0} {
            append text " "
        }
        append text [format "%.9g %s" $time $value]
        incr count
    }
    return "$text)"
}

proc model_records::stimulus {chops hands t_stop} {
    variable chop_level
    variable hand_level
    set power {0 0}
    set quiet_low {}
    foreach {start stop} $chops {
        lappend power $start 0 [expr {$start + 1e-4}] $chop_level \
            $stop $chop_level [expr {$stop + 1e-4}] 0
    }
    if {[llength $chops]} {
        lappend quiet_low [lindex $chops 0] [expr {[lindex $chops end] + 0.5}]
    }
    foreach {start sign ramp} $hands {
        set level [expr {$sign * $hand_level}]
        set stop [expr {$start + 0.3 + $ramp}]
        lappend power $start 0 [expr {$start + $ramp}] $level \
            [expr {$stop - $ramp}] $level $stop 0
        lappend quiet_low $start [expr {$stop + 0.4}]
    }
    lappend power $t_stop 0

    # merge quiet-low spans that overlap or touch, to within rounding
    set spans {}
    foreach {start stop} [lsort -real -stride 2 -index 0 $quiet_low] {
        if {[llength $spans] && $start <= [lindex $spans end] + 1e-6} {
            lset spans end [expr {max([lindex $spans end], $stop)}]
        } else {
            lappend spans $start $stop
        }
    }
    set quiet [list 0 0 1e-3 {{vdd}}]
    foreach {start stop} $spans {
        lappend quiet $start {{vdd}} [expr {$start + 1e-4}] 0 \
            $stop 0 [expr {$stop + 1e-4}] {{vdd}}
    }
    lappend quiet $t_stop {{vdd}}

    return [join [list ".param t_stop=$t_stop" \
        [pwl vpower power_a 0 $power] [pwl vquiet quiet_src 0 $quiet]] \n]
}

# A recalibration at interval 1 with quiet high starts 2048 clock cycles after
# a hold edge and lasts 48. The power-up hold edge is clock edge 294, counted
# from the first at 1.5 ms: edge 7 is the first after reset release at 3 ms,
# PRESET ends 31 edges later and CAL 256 after that.
proc model_records::recalibration_start {number} {
    variable clock_period
    return [expr {1.5e-3 + (294 + 2048 + ($number - 1) * 2096) * $clock_period}]
}

# RECORDS
# name, interval code, chop spans, hand pulses (start, sign, ramp), length in s
# A hand walking into view ramps in over 0.1 s. The hand that enters as a
# recalibration starts is a step, the case in which CAL stores the most, and
# its quiet-low span covers the recalibration's window, so it is repeated.
proc model_records::records {} {
    set minute_chops {0.5 1.5 2.5 3.5 4.5 5.5}
    set minute_hands {}
    foreach {start sign} {9.0 1 13.3 1 18.2 -1 24.6 1 31.0 1 32.2 1 40.4 -1 47.0 1 52.7 1 57.1 1} {
        lappend minute_hands $start $sign 0.1
    }
    # Hands wave every 0.8 s from 2 s to 21.6 s, so quiet stays low from 2 s to 22 s.
    set motion_hands {}
    for {set pulse 0} {$pulse <= 24} {incr pulse} {
        lappend motion_hands [expr {2.0 + 0.8 * $pulse}] [expr {$pulse < 12 ? 1 : -1}] 0.1
    }
    # The same from 2 s to 121.2 s, so quiet stays low for 120 s. The overdue
    # recalibration follows at 122.07 s and the next, a short one, at 125.64 s.
    set long_hands {}
    for {set pulse 0} {$pulse < 150} {incr pulse} {
        lappend long_hands [expr {2.0 + 0.8 * $pulse}] [expr {$pulse < 75 ? 1 : -1}] 0.1
    }
    return [list \
        interval7 7 $minute_chops $minute_hands 60 \
        interval1 1 $minute_chops $minute_hands 60 \
        hand_at_recal 1 {} [list [recalibration_start 2] 1 1e-4] 2.5 \
        motion_20s 7 {} $motion_hands 26 \
        motion_120s 7 {} $long_hands 126]
}

# OVERDUE RECALIBRATION
# Each recalibration that starts more than two intervals after the hold edge
# before it, with its CAL length, when ready rises against its hold edge, the
# held error after it (V, empty if ready never rises there with no input) and
# the CAL length of the recalibration after it (empty if none). The lengths
# are in clock cycles.
proc model_records::overdue {rows interval} {
    variable clock_period
    set holds [record::edges $rows cal fall]
    set rises [record::edges $rows cal rise]
    set ready_rises [record::edges $rows ready rise]
    set late [expr {2 * 0.5 * $interval}]

    set found {}
    set previous {}
    foreach hold $holds {
        if {$previous ne ""} {
            set start {}
            foreach rise $rises {
                if {$rise > $previous && $rise < $hold} {
                    set start $rise
                }
            }
            if {$start ne "" && $start - $previous > $late} {
                set ready {}
                foreach rise $ready_rises {
                    if {$rise > $start} {
                        set ready $rise
                        break
                    }
                }
                set next {}
                set index [lsearch -exact -real $holds $hold]
                foreach rise $rises {
                    if {$rise > $hold} {
                        set next_hold [lindex $holds [expr {$index + 1}]]
                        if {$next_hold ne ""} {
                            set next [expr {($next_hold - $rise) / $clock_period}]
                        }
                        break
                    }
                }
                lappend found [dict create start $start \
                    cycles [expr {($hold - $start) / $clock_period}] \
                    ready_after [expr {$ready eq "" ? "" : $ready - $hold}] \
                    error [record::held_error $rows [list $hold]] next_cycles $next]
            }
        }
        set previous $hold
    }
    return $found
}

# Failures of an overdue recalibration: a CAL shorter than 256 cycles, ready
# before its hold edge, out outside the band after it, or a short CAL after it
# that is not short. The record is written on a 0.5 ms grid, so each edge
# read from it may be off by up to a row, and ready, which rises on the clock
# edge at which cal falls, may read a fraction of a row ahead of it.
proc model_records::overdue_failures {recalibration} {
    variable clock_period
    variable edge_cycles
    set failures {}
    dict with recalibration {}
    if {$cycles < 256 - $edge_cycles} {
        lappend failures [format "overdue CAL at %.4f s lasted %.1f cycles, not 256" $start $cycles]
    }
    if {$ready_after eq "" || $ready_after < -$edge_cycles * $clock_period} {
        lappend failures [format "ready not after the hold edge of the overdue CAL at %.4f s" $start]
    }
    if {$error eq "" || $error > $record::band} {
        lappend failures [format "out not within %.0f mV of vref after the overdue CAL at %.4f s" \
            [expr {1000 * $record::band}] $start]
    }
    if {$next_cycles ne "" && abs($next_cycles - 48) > $edge_cycles} {
        lappend failures [format "the recalibration after the overdue one lasted %.1f cycles, not 48" $next_cycles]
    }
    return $failures
}

# Writes record_stimulus.spice of a record into its run folder and returns
# the record's interval code.
proc model_records::prepare {name rundir} {
    foreach {record interval chops hands t_stop} [records] {
        if {$record eq $name} {
            set channel [open [file join $rundir record_stimulus.spice] w]
            puts $channel [stimulus $chops $hands $t_stop]
            close $channel
            return $interval
        }
    }
    error "model_records: no record named '$name'"
}

# The rails are taken 50 mV inside the model's clip levels.
proc model_records::rails {params} {
    set low 0.1
    set high 1.7
    if {$params ne ""} {
        set text [text::slurp $params model_records]
        regexp -nocase {out_low\s*=\s*(\S+)} $text -> low
        regexp -nocase {out_high\s*=\s*(\S+)} $text -> high
    }
    return [list [format %.3f [expr {$low + 0.05}]] [format %.3f [expr {$high - 0.05}]]]
}

# MAIN
proc model_records::main {argv} {
    set corner fast_hot
    set hand_entry [recalibration_start 2]

    set outdir [lindex $argv 0]
    if {$outdir eq ""} {
        puts stderr "usage: model_records.tcl OUTDIR ?--params FILE? ?--corner NAME? ?--work DIR? ?--plot PNG? ?NAME ...?"
        return 2
    }
    set params {}
    set work build/runs
    set plot {}
    set wanted {}
    set rest [lrange $argv 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest word]
        if {$word eq "--params"} {
            set rest [lassign $rest params]
            if {$params eq "" || ![file readable $params]} {
                puts stderr "model_records: cannot read parameters '$params'"
                return 2
            }
            set params [file normalize $params]
        } elseif {$word eq "--work"} {
            set rest [lassign $rest work]
        } elseif {$word eq "--corner"} {
            set rest [lassign $rest corner]
        } elseif {$word eq "--plot"} {
            set rest [lassign $rest plot]
        } else {
            lappend wanted $word
        }
    }
    set names [lmap {name interval chops hands t_stop} [records] {set name}]
    foreach name $wanted {
        if {$name ni $names} {
            puts stderr "model_records: no record named '$name' (records: $names)"
            return 2
        }
    }
    file mkdir $outdir

    if {[catch {exec git rev-parse --short HEAD} commit]} {
        set commit "uncommitted"
    }
    if {![catch {exec git status --porcelain -- model benches rtl meas scripts} dirty] && $dirty ne ""} {
        append commit " with uncommitted changes"
    }
    if {$params eq ""} {
        set parameters "the model's defaults, the typical corner's parameters; arrays and kit at $corner"
    } else {
        set parameters "$params; arrays and kit at $corner"
    }

    set failed 0
    foreach name $names {
        if {[llength $wanted] && $name ni $wanted} {
            continue
        }
        set rundir [file join $work model_record_$name]
        file delete -force $rundir
        file mkdir $rundir
        set interval [prepare $name $rundir]

        set deck_command [list tclsh scripts/model_deck.tcl benches/model/record.sp $rundir \
            --corner $corner --set interval=$interval]
        if {$params ne ""} {
            lappend deck_command --params $params
        }
        set wave [file join $rundir record_wave.txt]
        set check_command [list tclsh meas/record_checks.tcl $wave $interval --rails {*}[rails $params]]
        puts "run $name: $deck_command"

        set status ok
        set output ""
        set started [clock seconds]
        if {[catch {exec {*}$deck_command 2>@1} message]} {
            set status failed
            set output "$message\n"
        } else {
            if {[catch {exec {*}$check_command 2>@1} checks]} {
                set status failed
            }
            append output "$checks\n"
            if {[catch {runlog::cpu_seconds [file join $rundir run.log]} cpu]} {
                set status failed
                append output "$cpu\n"
            } else {
                append output [format "cpu_s = %.1f\n" $cpu]
            }
            if {$name eq "hand_at_recal" && ![catch {record::read $wave} rows]} {
                set nearest {}
                foreach start [record::edges $rows cal rise] {
                    if {$nearest eq "" || abs($start - $hand_entry) < abs($nearest - $hand_entry)} {
                        set nearest $start
                    }
                }
                append output [format "hand_entry_s = %.5f\nrecalibration_start_s = %.5f\n" $hand_entry $nearest]
            }
            if {$name eq "motion_120s"} {
                if {[catch {model_records::overdue [record::read $wave] $interval} found]} {
                    append output "failed: $found\n"
                    set found {}
                }
                if {[llength $found] == 0} {
                    set status failed
                    append output "failed: no overdue recalibration\n"
                }
                foreach recalibration $found {
                    append output [format "overdue_start_s = %.4f\noverdue_cal_cycles = %.1f\n" \
                        [dict get $recalibration start] [dict get $recalibration cycles]]
                    set ready_after [dict get $recalibration ready_after]
                    if {$ready_after ne ""} {
                        append output [format "overdue_ready_after_hold_ms = %.3f\n" [expr {1000 * $ready_after}]]
                    }
                    set error [dict get $recalibration error]
                    if {$error ne ""} {
                        append output [format "overdue_held_error_mv = %.2f\n" [expr {1000 * $error}]]
                    }
                    set next_cycles [dict get $recalibration next_cycles]
                    if {$next_cycles ne ""} {
                        append output [format "next_cal_cycles = %.1f\n" $next_cycles]
                    }
                    foreach failure [overdue_failures $recalibration] {
                        set status failed
                        append output "failed: $failure\n"
                    }
                }
            }
            if {![regexp {record_failures = 0\M} $output]} {
                set status failed
            }
        }
        append output [format "wall_s = %d\n" [expr {[clock seconds] - $started}]]
        if {$status ne "ok"} {
            incr failed
        }

        set channel [open [file join $outdir model_record_$name.txt] w]
        set command [list tclsh scripts/model_records.tcl $outdir]
        if {$params ne ""} {
            lappend command --params $params
        }
        if {$plot ne "" && $name eq "interval7"} {
            lappend command --plot $plot
        }
        puts $channel "command: [concat $command $name]"
        puts $channel "runs: $deck_command"
        puts $channel "checks: $check_command"
        puts $channel "commit: $commit"
        puts $channel "date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
        puts $channel "parameters: $parameters"
        puts $channel "status: $status"
        puts $channel ""
        puts -nonewline $channel $output
        close $channel
        puts -nonewline $output

        if {$name eq "interval7" && $plot ne ""} {
            set title "Model at $corner, interval 7, [expr {$params eq "" ? "default parameters" : [file tail $params]}]"
            if {[catch {exec tclsh scripts/plot_record.tcl $wave $plot $title 2>@1} message]} {
                puts $message
                incr failed
            }
        }
    }
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [model_records::main $argv]
}
