# Error budget tables from the recorded budget runs, in Markdown
# usage: tclsh scripts/budget.tcl RUNSDIR OUT.md
# RUNSDIR holds the signoff sim folders noise_budget, offset_budget,
# psrr_budget and psrr that `make budget` writes.
source [file join [file dirname [file normalize [info script]]] .. meas model_fit.tcl]

namespace eval budget {
    variable corners {tt slow_cold fast_hot}
    variable blocks {
        arrays arrays
        ref bias_ref
        legs zone_bias
        array array_bias
        core lna_core
        sub subtractor
        sub_fb sub_fb
        cal cal_core
        ota cal_ota
        leg "cal_ota leg switch"
    }
    variable paths {
        ref bias_ref
        legs zone_bias
        array array_bias
        core lna_core
        sub subtractor
        cal cal_core
        ota cal_ota
        iref "iref source"
    }
    # bias_ref's mirror master and zone_bias's legs share their gate lines,
    # so ripple on one of the two supplies alone gives large parts of
    # opposite sign; their sum is shown too.
    variable groups {
        "bias_ref and zone_bias" {ref legs}
    }
    variable tolerance 2e-3     ;# phasor sum against the whole supply, of the parts' magnitudes
    variable match_db 1.0       ;# all-blocks rejection against the psrr bench
}

# STATISTICS
proc budget::mean {values} {
    if {[llength $values] < 1} {
        error "budget: no values"
    }
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

proc budget::covariance {first second} {
    set count [llength $first]
    if {$count < 2 || [llength $second] != $count} {
        error "budget: covariance needs two lists of the same length, at least two values each"
    }
    set mean_first [mean $first]
    set mean_second [mean $second]
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + ($a - $mean_first) * ($b - $mean_second)}]
    }
    return [expr {$sum / ($count - 1)}]
}

proc budget::sigma {values} {
    return [expr {sqrt([covariance $values $values])}]
}

# Each block's share of the total's variance, cov(block, total) / var(total).
# The shares add up to one when the blocks add up to the total.
proc budget::shares {parts total} {
    set variance [covariance $total $total]
    if {$variance <= 0} {
        error "budget: the total does not vary"
    }
    set shares [dict create]
    dict for {name values} $parts {
        dict set shares $name [expr {[covariance $values $total] / $variance}]
    }
    return $shares
}

# PHASORS
# A phasor is a list {re im}.
proc budget::magnitude {phasor} {
    lassign $phasor re im
    return [expr {hypot($re, $im)}]
}

proc budget::degrees {phasor} {
    lassign $phasor re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

# Sum of the parts, which must meet the total within the tolerance
proc budget::phasor_sum {parts total} {
    variable tolerance
    set re 0.0
    set im 0.0
    set scale 0.0
    dict for {name phasor} $parts {
        lassign $phasor part_re part_im
        set re [expr {$re + $part_re}]
        set im [expr {$im + $part_im}]
        set scale [expr {$scale + [magnitude $phasor]}]
    }
    set miss [magnitude [list [expr {$re - [lindex $total 0]}] [expr {$im - [lindex $total 1]}]]]
    if {$miss > $tolerance * max($scale, [magnitude $total])} {
        error [format "budget: the parts sum to %.4g%+.4gj, the total is %.4g%+.4gj" \
            $re $im {*}$total]
    }
    return [list $re $im]
}

# Part of a phasor along the total, as a share of the total; adds up to one
proc budget::projection {part total} {
    lassign $part part_re part_im
    lassign $total re im
    set power [expr {$re * $re + $im * $im}]
    if {$power <= 0} {
        error "budget: the total is zero"
    }
    return [expr {($part_re * $re + $part_im * $im) / $power}]
}

# RUN FILES
# Supply paths of one run log at one frequency (1k or 1meg), as a dict of
# path and phasor, with the whole supply under "all"
proc budget::ripple {log frequency} {
    variable paths
    set names {}
    foreach path [list {*}[dict keys $paths] all] {
        lappend names ripple_${path}_${frequency}_re ripple_${path}_${frequency}_im
    }
    set figures [modelfit::figures $log $names]
    set result [dict create]
    foreach path [list {*}[dict keys $paths] all] {
        dict set result $path [list [dict get $figures ripple_${path}_${frequency}_re] \
            [dict get $figures ripple_${path}_${frequency}_im]]
    }
    return $result
}

# Mismatch samples of one bench at one corner, in seed order, each as
# {seed figures log}. The seed is read from the sample's own deck.
proc budget::samples {folder corner names} {
    set runs [glob -nocomplain -types d -directory $folder ${corner}_sample_*]
    if {[llength $runs] < 2} {
        error "budget: fewer than two mismatch samples at $corner in $folder"
    }
    set samples {}
    foreach run $runs {
        set deck [file join $run run.sp]
        if {[catch {open $deck r} channel]} {
            error "budget: cannot read $deck"
        }
        set text [read $channel]
        close $channel
        if {![regexp -line {^\.option seed=(\d+)\s*$} $text -> seed]} {
            error "budget: $deck names no seed"
        }
        set log [file join $run run.log]
        lappend samples [list $seed [modelfit::figures $log $names] $log]
    }
    return [lsort -integer -index 0 $samples]
}

# TABLE HELPERS
proc budget::header {first columns} {
    return [list "| $first | [join $columns { | }] |" "|---|[string repeat ---| [llength $columns]]"]
}

proc budget::row {cells} {
    return "| [join $cells { | }] |"
}

# NOISE BY BLOCK
# Every noise_block_ figure of the noise bench, largest first at tt
proc budget::noise_table {runsdir} {
    variable corners
    variable blocks
    set labels [dict merge $blocks {cal cal_core}]
    foreach corner $corners {
        set log [file join $runsdir noise_budget spec noise $corner post.log]
        set text [text::slurp $log budget]
        set names [regexp -all -inline -line {^noise_block_\w+_uv(?= = )} $text]
        if {![llength $names]} {
            error "budget: $log has no noise by block"
        }
        dict set noise $corner [modelfit::figures $log [list noise_uv {*}$names]]
    }
    set names [lsort -unique [concat {*}[lmap corner $corners {dict keys [dict get $noise $corner]}]]]
    set names [lsearch -all -inline -not $names noise_uv]
    set names [lsort -command [list apply {{figures first second} {
        set a [expr {[dict exists $figures $first] ? [dict get $figures $first] : 0}]
        set b [expr {[dict exists $figures $second] ? [dict get $figures $second] : 0}]
        expr {$a < $b ? 1 : ($a > $b ? -1 : 0)}
    }} [dict get $noise tt]] $names]

    set lines [header block $corners]
    foreach name $names {
        regexp {^noise_block_(\w+)_uv$} $name -> block
        set cells [list [expr {[dict exists $labels $block] ? [dict get $labels $block] : $block}]]
        foreach corner $corners {
            if {![dict exists $noise $corner $name]} {
                error "budget: no $name at $corner"
            }
            lappend cells [format %.3f [dict get $noise $corner $name]]
        }
        lappend lines [row $cells]
    }
    set sum_cells [list "power sum"]
    set total_cells [list "noise bench"]
    foreach corner $corners {
        set power 0.0
        foreach name $names {
            set power [expr {$power + [dict get $noise $corner $name] ** 2}]
        }
        lappend sum_cells [format %.3f [expr {sqrt($power)}]]
        lappend total_cells [format %.3f [dict get $noise $corner noise_uv]]
    }
    lappend lines [row $sum_cells] [row $total_cells]
    return $lines
}

# OFFSET BY BLOCK
# Each block's part of a seed is its offset less the offset without mismatch.
proc budget::offset_data {runsdir} {
    variable corners
    variable blocks
    set names [lmap block [list {*}[dict keys $blocks] all none] {string cat offset_ $block _uv}]
    set folder [file join $runsdir offset_budget spec offset_budget]
    set data [dict create]
    foreach corner $corners {
        foreach sample [samples $folder $corner $names] {
            lassign $sample seed figures
            set none [dict get $figures offset_none_uv]
            dict set data $corner seeds $seed [dict map {name value} $figures {
                expr {$value - $none}
            }]
            dict lappend data $corner none $none
        }
    }
    return $data
}

proc budget::offset_table {data} {
    variable corners
    variable blocks
    set columns {}
    foreach corner $corners {
        lappend columns "$corner sigma" "$corner share"
    }
    set lines [header block $columns]
    set sums [dict create]
    foreach corner $corners {
        set seeds [dict get $data $corner seeds]
        set total [lmap {seed figures} $seeds {dict get $figures offset_all_uv}]
        set parts [dict create]
        foreach block [dict keys $blocks] {
            dict set parts $block [lmap {seed figures} $seeds {dict get $figures offset_${block}_uv}]
        }
        dict set sums $corner [list $total $parts [shares $parts $total]]
    }
    dict for {block label} $blocks {
        set cells [list $label]
        foreach corner $corners {
            lassign [dict get $sums $corner] total parts shares
            lappend cells [format %.1f [sigma [dict get $parts $block]]] \
                [format %.3f [dict get $shares $block]]
        }
        lappend lines [row $cells]
    }
    set power_cells [list "power sum of the blocks"]
    set all_cells [list "every block at once"]
    set none_cells [list "without mismatch, mean"]
    foreach corner $corners {
        lassign [dict get $sums $corner] total parts shares
        set power 0.0
        foreach values [dict values $parts] {
            set power [expr {$power + [sigma $values] ** 2}]
        }
        lappend power_cells [format %.1f [expr {sqrt($power)}]] \
            [format %.3f [tcl::mathop::+ {*}[dict values $shares]]]
        lappend all_cells [format %.1f [sigma $total]] 1
        lappend none_cells [format %.1f [mean [dict get $data $corner none]]] ""
    }
    lappend lines [row $power_cells] [row $all_cells] [row $none_cells]
    return $lines
}

proc budget::offset_seeds {data corner} {
    variable blocks
    set lines [header seed [list {*}[dict keys $blocks] "sum" "every block"]]
    dict for {seed figures} [dict get $data $corner seeds] {
        set cells [list $seed]
        set sum 0.0
        foreach block [dict keys $blocks] {
            set value [dict get $figures offset_${block}_uv]
            set sum [expr {$sum + $value}]
            lappend cells [format %.1f $value]
        }
        lappend cells [format %.1f $sum] [format %.1f [dict get $figures offset_all_uv]]
        lappend lines [row $cells]
    }
    return $lines
}

# REJECTION BY SUPPLY PATH
# One table a frequency: each path's ripple at out in mV per V at the vdd
# pin, with its phase and its share along the whole supply's phasor.
proc budget::ripple_table {logs frequency} {
    variable corners
    variable paths
    variable groups
    set columns {}
    foreach corner $corners {
        lappend columns "$corner mV/V" "$corner share"
    }
    set lines [header "supply of" $columns]
    foreach corner $corners {
        set ripple [ripple [dict get $logs $corner] $frequency]
        set total [dict get $ripple all]
        dict unset ripple all
        set sum [phasor_sum $ripple $total]
        dict set tables $corner [list $ripple $total $sum]
    }
    dict for {path label} $paths {
        set cells [list $label]
        foreach corner $corners {
            lassign [dict get $tables $corner] ripple total
            set phasor [dict get $ripple $path]
            lappend cells [format "%.3g at %.0f deg" [magnitude $phasor] [degrees $phasor]] \
                [format %+.3f [projection $phasor $total]]
        }
        lappend lines [row $cells]
    }
    foreach {label members} $groups {
        set cells [list $label]
        foreach corner $corners {
            lassign [dict get $tables $corner] ripple total
            set phasor {0.0 0.0}
            foreach path $members {
                set phasor [lmap a $phasor b [dict get $ripple $path] {expr {$a + $b}}]
            }
            lappend cells [format "%.3g at %.0f deg" [magnitude $phasor] [degrees $phasor]] \
                [format %+.3f [projection $phasor $total]]
        }
        lappend lines [row $cells]
    }
    foreach {label index} {"sum of the paths" 2 "whole supply" 1} {
        set cells [list $label]
        foreach corner $corners {
            set phasor [lindex [dict get $tables $corner] $index]
            lappend cells [format "%.3g at %.0f deg" [magnitude $phasor] [degrees $phasor]] \
                [expr {$index == 1 ? 1 : ""}]
        }
        lappend lines [row $cells]
    }
    return $lines
}

# REJECTION WITH MISMATCH BY BLOCK
proc budget::psrr_data {runsdir} {
    variable corners
    variable blocks
    set names [lmap block [list all {*}[dict keys $blocks] none] {string cat psrr_ $block _db}]
    set folder [file join $runsdir psrr_budget spec psrr_budget]
    set data [dict create]
    foreach corner $corners {
        foreach sample [samples $folder $corner $names] {
            lassign $sample seed figures log
            dict set data $corner $seed $figures
            dict set data logs $corner $seed $log
        }
    }
    return $data
}

# Lowest value of one figure over the seeds of a corner, as {value seed}
proc budget::worst {seeds name} {
    set worst {}
    dict for {seed figures} $seeds {
        set value [dict get $figures $name]
        if {![llength $worst] || $value < [lindex $worst 0]} {
            set worst [list $value $seed]
        }
    }
    return $worst
}

proc budget::psrr_table {data} {
    variable corners
    variable blocks
    set lines [header "mismatch of" [lmap corner $corners {string cat $corner ", worst (seed)"}]]
    foreach {block label} [list all "every block" {*}$blocks none "no block"] {
        set cells [list $label]
        foreach corner $corners {
            lassign [worst [dict get $data $corner] psrr_${block}_db] value seed
            lappend cells [format "%.1f (%d)" $value $seed]
        }
        lappend lines [row $cells]
    }
    return $lines
}

# Each block alone at the corner's worst seed with every block's mismatch
proc budget::psrr_worst_seed {data} {
    variable corners
    variable blocks
    set columns {}
    foreach corner $corners {
        lassign [worst [dict get $data $corner] psrr_all_db] value seed
        lappend columns "$corner seed $seed"
        dict set chosen $corner $seed
    }
    set lines [header "mismatch of" $columns]
    foreach {block label} [list all "every block" {*}$blocks none "no block"] {
        set cells [list $label]
        foreach corner $corners {
            set figures [dict get $data $corner [dict get $chosen $corner]]
            lappend cells [format %.1f [dict get $figures psrr_${block}_db]]
        }
        lappend lines [row $cells]
    }
    return [list $lines $chosen]
}

# REJECTION AGAINST THE PSRR BENCH
# The budget's all-blocks rejection at 1 kHz and the psrr bench's, at each
# corner without mismatch and at each seed. The two decks simulate the same
# circuit with the same draw, so they must agree. Returns the table's lines,
# each corner's {corner bench budget} and one line for each miss beyond
# match_db.
proc budget::psrr_match {runsdir} {
    variable corners
    variable match_db
    set bench_folder [file join $runsdir psrr spec psrr]
    set budget_folder [file join $runsdir psrr_budget spec psrr_budget]
    set lines [header corner {"psrr bench, dB" "budget, dB" "difference, dB" \
        "largest difference over the seeds, dB (seed)"}]
    set misses {}
    set figures {}
    foreach corner $corners {
        set bench [dict get [modelfit::figures [file join $bench_folder $corner run.log] psrr_db] psrr_db]
        set budget [dict get [modelfit::figures [file join $budget_folder $corner run.log] psrr_all_db] \
            psrr_all_db]
        set difference [expr {$budget - $bench}]
        lappend figures [list $corner $bench $budget]
        if {abs($difference) > $match_db} {
            lappend misses [format "%s: budget %.2f dB, psrr bench %.2f dB" $corner $budget $bench]
        }

        set bench_seeds [samples $bench_folder $corner psrr_db]
        set budget_seeds [samples $budget_folder $corner psrr_all_db]
        if {[lmap sample $bench_seeds {lindex $sample 0}] ne [lmap sample $budget_seeds {lindex $sample 0}]} {
            error "budget: the psrr bench and the budget ran different seeds at $corner"
        }
        set largest {}
        foreach bench_sample $bench_seeds budget_sample $budget_seeds {
            set seed [lindex $bench_sample 0]
            set bench_seed [dict get [lindex $bench_sample 1] psrr_db]
            set budget_seed [dict get [lindex $budget_sample 1] psrr_all_db]
            set seed_difference [expr {$budget_seed - $bench_seed}]
            if {abs($seed_difference) > $match_db} {
                lappend misses [format "%s seed %d: budget %.2f dB, psrr bench %.2f dB" \
                    $corner $seed $budget_seed $bench_seed]
            }
            if {![llength $largest] || abs($seed_difference) > abs([lindex $largest 0])} {
                set largest [list $seed_difference $seed]
            }
        }
        lappend lines [row [list $corner [format %.2f $bench] [format %.2f $budget] \
            [format %+.2f $difference] [format "%+.2f (%d)" {*}$largest]]]
    }
    return [list $lines $figures $misses]
}

# MAIN
# Appends one section to the caller's lines. A section that cannot be made
# is written as such and joins the caller's failures, so the record keeps
# what was made and the run still fails.
proc budget::attempt {title script} {
    upvar 1 lines lines failures failures
    if {[catch {uplevel 1 $script} section]} {
        lappend lines "## $title" "" "Not made: $section" ""
        lappend failures $section
    } else {
        lappend lines "## $title" "" {*}$section
    }
}

proc budget::main {runsdir output} {
    variable corners
    variable match_db
    set lines [list "<!-- Generated by scripts/budget.tcl from the runs of make budget; do not edit -->" ""]
    set failures {}

    attempt "Noise by block" {
        list {*}[noise_table $runsdir] "" \
            "Input-referred noise, 0.5 to 5 Hz, uVrms, without the arrays, from .noise of the noise bench (run noise_budget)." ""
    }

    attempt "Offset by block" {
        set offsets [offset_data $runsdir]
        set count [dict size [dict get $offsets tt seeds]]
        set section [list {*}[offset_table $offsets] "" \
            "Offset before calibration at out, referred to the input by the held DC gain, in uV (run offset_budget). Each block's part of a seed is the offset with its mismatch alone less the offset without mismatch. Sigma over $count seeds at each corner; the share is cov(block, every block) / var(every block), so the shares add up to one where the parts add up to the whole." ""]
        foreach corner $corners {
            lappend section "### Offset by seed at $corner" "" {*}[offset_seeds $offsets $corner] ""
        }
        set section
    }

    set match_figures {}
    set misses {}
    attempt "Rejection against the psrr bench" {
        lassign [psrr_match $runsdir] match_lines match_figures misses
        list {*}$match_lines "" \
            "Input-referred supply rejection at 1 kHz from the psrr bench and from the budget's run with every block's mismatch, without mismatch and at each seed (runs psrr and psrr_budget). Both simulate the drawn cores from their extraction. A difference beyond $match_db dB fails make budget." ""
    }

    foreach {frequency label} {1k "1 kHz" 1meg "1 MHz"} {
        attempt "Rejection by supply path at $label" {
            set logs [dict create]
            foreach corner $corners {
                dict set logs $corner [file join $runsdir psrr_budget spec psrr_budget $corner run.log]
            }
            list {*}[ripple_table $logs $frequency] "" \
                "Ripple at out in mV per V at the vdd pin, without mismatch, with its phase against the vdd pin (run psrr_budget). The share is the part along the whole supply's phasor; the shares add up to one." ""
        }
    }

    attempt "Rejection with mismatch by block" {
        set rejection [psrr_data $runsdir]
        set count [dict size [dict get $rejection tt]]
        lassign [psrr_worst_seed $rejection] worst_lines chosen
        list {*}[psrr_table $rejection] "" \
            "Input-referred supply rejection at 1 kHz in dB with one block's mismatch at a time, worst over $count seeds with its seed (run psrr_budget)." "" \
            {*}$worst_lines "" \
            "The same at the seed that is worst with every block's mismatch at each corner." ""
    }

    attempt "Rejection by supply path at the worst seeds" {
        set rejection [psrr_data $runsdir]
        lassign [psrr_worst_seed $rejection] worst_lines chosen
        set worst_logs [dict create]
        dict for {corner seed} $chosen {
            dict set worst_logs $corner [dict get $rejection logs $corner $seed]
        }
        list {*}[ripple_table $worst_logs 1k] "" \
            "Ripple at out at 1 kHz as above, with every block's mismatch, at the seeds of the table before."
    }

    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel

    foreach entry $match_figures {
        puts [format "rejection at 1 kHz, %s: psrr bench %.2f dB, budget %.2f dB" {*}$entry]
    }
    if {[llength $misses]} {
        lappend failures "budget: the rejection misses the psrr bench by more than $match_db dB at\n[join $misses \n]"
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv runsdir output
    if {[llength $argv] != 2} {
        puts stderr "usage: budget.tcl RUNSDIR OUT.md"
        exit 2
    }
    if {[catch {budget::main $runsdir $output} message]} {
        puts stderr $message
        exit 1
    }
    puts "budget: $output"
}
