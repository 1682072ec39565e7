# Recorded runs of the design review, too long for CI. Each run's output,
# failures too, is kept in doc/runs/NAME.txt with the command and commit.
# usage: tclsh scripts/record.tcl OUTDIR [NAME|GROUP ...] [--header FILE] [--work DIR]
# The groups crossings, loop_mismatch, trim_range, budget, drift_temperature,
# recalibration and far_start name all runs of their kind.

set runs {
    cal_loop_tt             {cal_loop --corner tt}
    calibrate_plus2_tt      {calibrate --corner tt --samples 0 --at offset_mv=2}
    calibrate_minus2_tt     {calibrate --corner tt --samples 0 --at offset_mv=-2}
    calibrate_plus2_slow    {calibrate --corner slow_cold --samples 0 --at offset_mv=2}
    calibrate_minus2_slow   {calibrate --corner slow_cold --samples 0 --at offset_mv=-2}
    calibrate_plus6sigma_slow   {calibrate --corner slow_cold --samples 0 --at offset_mv=3.23}
    calibrate_minus6sigma_slow  {calibrate --corner slow_cold --samples 0 --at offset_mv=-3.23}
    drift_gmin15_fast_hot   {drift --corner fast_hot}
    drift_gmin12_fast_hot   {drift --corner fast_hot --at gmin_value=1e-12}
    headroom_slow_cold      {headroom --corner slow_cold}
    readout_tt              {readout --corner tt}
    readout_clock_running_tt    {readout --corner tt --at t_clk_stop=1e3}
    readout_slow_cold       {readout --corner slow_cold}
    readout_fast_hot        {readout --corner fast_hot}
}


# CROSSINGS AND LOOP MISMATCH
# Each block's shortest bench at the crossings of the specification's ranges,
# the three loops with 20 mismatch seeds at the locked corners, and the trim
# range at the locked corners.
set review signoff/review/heron_review.toml
set groups [dict create crossings {} loop_mismatch {} trim_range {}]
set group_runs {}
foreach corner {slow_cold_high_supply fast_hot_low_supply slow_passives_low fast_passives_high} {
    foreach bench {lna_loop sub_loop cal_loop headroom gain} {
        set name ${bench}_$corner
        lappend group_runs $name $review [list $bench --corner $corner --samples 0]
        dict lappend groups crossings $name
    }
}
foreach corner {tt slow_cold fast_hot} {
    foreach bench {lna_loop sub_loop cal_loop} {
        set name ${bench}_mismatch_$corner
        lappend group_runs $name $review [list $bench --corner $corner --samples 20]
        dict lappend groups loop_mismatch $name
    }
    set name trim_range_$corner
    lappend group_runs $name $review [list trim_range --corner $corner]
    dict lappend groups trim_range $name
}

# ERROR BUDGET
# Noise by block from the noise bench, and at the three corners with 20 seeds:
# offset with mismatch on one block at a time, rejection by supply path, and
# rejection with mismatch on one block at a time. psrr_budget also runs
# without mismatch for the split by supply path.
dict set groups budget {noise_budget offset_budget psrr_budget}
lappend group_runs noise_budget signoff/heron.toml {noise --corner tt,slow_cold,fast_hot --samples 0}
lappend group_runs offset_budget $review {offset_budget --corner tt,slow_cold,fast_hot --samples 20}
lappend group_runs psrr_budget $review {psrr_budget --corner tt,slow_cold,fast_hot --samples 20}

# Hold drift against temperature, for the longest safe recalibration interval
dict set groups drift_temperature {drift_tt drift_slow_cold drift_fast_cold drift_fast_room}
lappend group_runs drift_tt signoff/heron.toml {drift --corner tt}
lappend group_runs drift_slow_cold signoff/heron.toml {drift --corner slow_cold}
lappend group_runs drift_fast_cold signoff/heron.toml {drift --corner fast_hot --at temp=-20}
lappend group_runs drift_fast_room signoff/heron.toml {drift --corner fast_hot --at temp=27}

# A recalibration requested during the chopped response, on transistors
dict set groups recalibration {readout_recal_tt}
lappend group_runs readout_recal_tt $review {readout_recal --corner tt}

# FULL CAL FROM A FAR START
# Plain decks on the readout, run by model_deck on the kit header and cells
# that signoff wrote for the model bench at fast_hot (--header). The first
# starts the hold pair in the direction of the smaller slew, the second in
# the direction that the drift bench's stated mismatch moves it.
set deck_runs {
    calibrate_far_start_fast_hot        {benches/calibrate_far_start.sp}
    calibrate_far_start_drift_fast_hot  {benches/calibrate_far_start.sp --set start_shift=-0.45}
}
dict set groups far_start [dict keys $deck_runs]

set review_only [dict create]
foreach name [concat {*}[dict values $groups]] {
    dict set review_only $name 1
}

set outdir [lindex $argv 0]
if {$outdir eq ""} {
    puts stderr "usage: record.tcl OUTDIR \[NAME|GROUP ...\] \[--header FILE\] \[--work DIR\]"
    exit 2
}
set wanted {}
set header {}
set work build/runs
set rest [lrange $argv 1 end]
while {[llength $rest]} {
    set rest [lassign $rest word]
    if {$word eq "--header"} {
        set rest [lassign $rest header]
    } elseif {$word eq "--work"} {
        set rest [lassign $rest work]
    } elseif {[dict exists $groups $word]} {
        lappend wanted {*}[dict get $groups $word]
    } else {
        lappend wanted $word
    }
}
foreach name $wanted {
    if {[dict exists $deck_runs $name] && ($header eq "" || ![file readable $header])} {
        puts stderr "record: $name needs the model bench's corner header (--header FILE), got '$header'"
        exit 2
    }
}
file mkdir $outdir

if {[catch {exec git rev-parse --short HEAD} commit]} {
    set commit "uncommitted"
}
if {![catch {exec git status --porcelain -- cells netlist benches rtl meas layout signoff} dirty] && $dirty ne ""} {
    append commit " with uncommitted changes"
}

set all {}
foreach {name arguments} $runs {
    lappend all $name signoff/heron.toml $arguments
}
lappend all {*}$group_runs
foreach {name arguments} $deck_runs {
    lappend all $name {} $arguments
}

set failed 0
foreach {name config arguments} $all {
    if {[llength $wanted] ? $name ni $wanted : [dict exists $review_only $name]} {
        continue
    }
    if {$config eq ""} {
        set rest [lassign $arguments deck]
        set command [concat tclsh scripts/model_deck.tcl $deck [file join $work $name] --header $header $rest]
    } else {
        set command [concat signoff sim $config $arguments --out [file join $work $name]]
    }
    puts "run $name: $command"
    set status ok
    if {[catch {exec {*}$command 2>@1} output]} {
        set status failed
        incr failed
    }

    # a deck's log keeps only its figures and errors
    if {$config eq ""} {
        set lines [lsearch -all -inline -regexp [split $output \n] {^\w+ = |^error|Error|Total analysis time}]
        set output [join $lines \n]
    }
    set channel [open [file join $outdir $name.txt] w]
    puts $channel "command: $command"
    puts $channel "commit: $commit"
    puts $channel "date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
    puts $channel "status: $status"
    puts $channel ""
    puts $channel $output
    close $channel
}
exit [expr {$failed > 0}]
