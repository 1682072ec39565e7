# Model bench: block parameters on transistors at the corner, then the Verilog-A model against the readout
source [file join [file dirname [info script]] .. meas model_fit.tcl]
source [file join [file dirname [info script]] model_records.tcl]

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 2
    }
}
set rundir $env(SIGNOFF_DIR)
set osdi [file join $root build model heron_readout.osdi]
if {![file exists $osdi]} {
    puts stderr "model bench: $osdi is missing (make model)"
    exit 2
}

# The corner's kit models and the listed cells, from signoff
set corner [file join $rundir corner.spice]
set channel [open $corner w]
puts $channel ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"
close $channel

# RUN ONE DECK
# Each deck runs in a folder of its own through model_deck, which inlines the
# project's includes; a failed simulation ends the bench.
proc run_deck {deck names {options {}}} {
    global rundir corner
    set folder [file join $rundir [file rootname [file tail $deck]]]
    if {[catch {model_deck::run $deck $folder [dict merge [dict create header $corner settings {}] $options]} message]} {
        puts stderr "model bench: $deck failed: [lindex [split $message \n] 0]; its log is [file join $folder run.log]"
        exit 1
    }
    return [modelfit::figures [file join $folder run.log] $names]
}

proc put {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

puts "model bench at $env(SIGNOFF_CORNER): gain_db and the model_ figures come from the Verilog-A model,\
parameterised from transistor block simulations at this corner; readout_ figures come from the transistors"

# BLOCKS ON TRANSISTORS
set lna [run_deck benches/model/lna_block.sp {lna_gain lna_pole lna_out_diff}]
set sub [run_deck benches/model/sub_block.sp {sub_gain sub_pole sub_out_offset sub_swing_low sub_swing_high}]
set trim [run_deck benches/model/trim_block.sp {trim_steer_min trim_steer_max trim_steer_0 trim_g array_b_current array_gm}]
set cal [run_deck benches/model/cal_block.sp {cal_charge_min cal_charge_max cal_g_into_hold preset_g hold_c}]
set readout [run_deck benches/model/readout_block.sp {readout_gain_2hz readout_bw_khz readout_phase_10k_deg
    readout_supply leak_hold_diff_2 leak_p_2 leak_n_2 leak_hold_diff_-2 leak_p_-2 leak_n_-2}]

# The transistor hold and the model's run over the same length
set hold_seconds 0.5
set hold_settings [list t_hold=$hold_seconds]
set hold [run_deck benches/model/hold_block.sp {hold_move_mv_2 hold_move_mv_-2} \
    [dict create settings $hold_settings]]

# PARAMETERS
dict with lna {}
dict with sub {}
dict with trim {}
dict with cal {}
dict with readout {}

# offsets of both stages and of the trim at mid-scale, at the input
set vos [expr {$lna_out_diff / $lna_gain + $sub_out_offset / ($sub_gain * $lna_gain)
    + $trim_steer_0 / $array_gm}]
set i_ped [expr {($trim_steer_max - $trim_steer_min) / 2}]

# cal_hold drives hold_p down when out is above vref, so its slope into the
# node is negative; the model takes the magnitude.
set g_cal [expr {-$cal_g_into_hold}]
if {$g_cal <= 0} {
    puts stderr "model bench: the calibration current rises with out ($cal_g_into_hold S), the loop sign is wrong"
    exit 1
}

# The drift bench adds a stated 50 fA leaking out of hold_p.
set leak_mismatch 50e-15
lassign [modelfit::hold_leakage \
    [list ${leak_hold_diff_2} ${leak_p_2} ${leak_n_2}] \
    [list ${leak_hold_diff_-2} ${leak_p_-2} ${leak_n_-2}] $leak_mismatch] i_leak g_leak

set density [modelfit::input_density [file join $rundir readout_block noise_density.txt] $readout_gain_2hz]
lassign [modelfit::noise_fit $density] en_white en_flicker

set parameters [list \
    i_bias [expr {$array_b_current - $i_ped}] i_ped $i_ped g_t $trim_g \
    a1 $lna_gain f1 $lna_pole a2 $sub_gain f2 $sub_pole vos $vos \
    out_low $sub_swing_low out_high $sub_swing_high \
    c_h $hold_c g_cal $g_cal i_cal_up $cal_charge_max i_cal_down [expr {-$cal_charge_min}] \
    g_preset [expr {-$preset_g}] i_leak $i_leak g_leak $g_leak \
    en_white $en_white en_flicker $en_flicker i_supply $readout_supply]
set channel [open [file join $rundir model_params.spice] w]
puts $channel "* model parameters at $env(SIGNOFF_CORNER), from the transistor block simulations of the model bench"
puts $channel [modelfit::card heron_model heron_readout $parameters]
close $channel
foreach {key value} $parameters {
    put parameter_$key $value
}

# MODEL RUNS
set card [dict create params [file join $rundir model_params.spice]]
set held [run_deck benches/model/held.sp {model_gain_2hz_db model_bw_khz model_phase_10k_deg model_noise_uv} $card]
set calibration [run_deck benches/model/model_calibrate.sp {model_cal_error_mv model_drift_mv
    model_hold_move_mv_2 model_hold_move_mv_-2} [dict merge $card [dict create settings $hold_settings]]]

set readout_db [expr {20 * log10($readout_gain_2hz)}]
set model_db [dict get $held model_gain_2hz_db]
put readout_gain_2hz_db $readout_db
put gain_db $model_db
put error_db [expr {abs($model_db - $readout_db)}]
put model_noise_uv [dict get $held model_noise_uv]

# BANDWIDTH
# The gain at 2 Hz tests only a1 times a2, so the -3 dB frequency of the
# model's held state is set against that of the transistor readout.
set model_bw [dict get $held model_bw_khz]
put bw_khz $readout_bw_khz
put model_bw_khz $model_bw
set bw_error [expr {100 * abs($model_bw / $readout_bw_khz - 1)}]
put bw_error_pct $bw_error

# The -3 dB point hardly moves with the subtractor pole, so the phase at
# 10 kHz is held as well.
set model_phase [dict get $held model_phase_10k_deg]
put phase_10k_deg $readout_phase_10k_deg
put model_phase_10k_deg $model_phase
put phase_error_deg [expr {abs($model_phase - $readout_phase_10k_deg)}]

# every calibration and drift figure of the model log
set text [text::slurp [file join $rundir model_calibrate run.log] "model bench"]
foreach line [split $text \n] {
    if {[regexp {^(model_cal_error_mv|model_drift_mv) = (\S+)$} $line -> name value]} {
        puts "$name = $value"
    }
}

# HOLD MOVE
# Signed, so that a model drifting the wrong way fails. The miss is in percent
# of the larger of 25% of the transistors' move and 3 mV.
put hold_s $hold_seconds
foreach offset {2 -2} {
    set readout_move [dict get $hold hold_move_mv_$offset]
    set model_move [dict get $calibration model_hold_move_mv_$offset]
    puts "hold move at $offset mV: transistors [format %.3f $readout_move] mV, model [format %.3f $model_move] mV"
    put readout_hold_move_mv $readout_move
    put model_hold_move_mv $model_move
    put hold_move_miss_pct [modelfit::move_miss $readout_move $model_move]
}

# MODEL RECORD
# heron_seq in d_cosim drives the model on this corner's parameters while a
# hand enters as a recalibration starts, so the recalibration must be
# repeated once quiet returns.
set folder [file join $rundir record]
file mkdir $folder
set interval [model_records::prepare hand_at_recal $folder]
run_deck benches/model/record.sp {} [dict merge $card [dict create settings [list interval=$interval]]]
if {[catch {
    set rows [record::read [file join $folder record_wave.txt]]
    set rails [model_records::rails [file join $rundir model_params.spice]]
    lassign [record::check $rows $interval {*}$rails] failures starts held_error blind repeats
    set record_cpu [runlog::cpu_seconds [file join $folder run.log]]
} message]} {
    puts stderr "model bench: the model record cannot be read: $message"
    exit 1
}
foreach failure $failures {
    puts "record failed: $failure"
}
foreach stretch $blind {
    puts "record seen: $stretch"
}
puts "record_failures = [llength $failures]"
puts "record_recalibrations = $starts"
puts "record_repeats = $repeats"
if {$held_error ne ""} {
    put record_held_error_mv [expr {1000 * $held_error}]
}
put record_cpu_s $record_cpu %.1f

# VERDICT
# The bench fails, as a failed simulation does, when the record fails a check
# or holds no repeat. bw_error_pct is left to a spec row, because an exit
# here would void the gain rows that a schematic fault in the LNA must fail.
set problems {}
if {[llength $failures] > 0} {
    lappend problems "the model record failed [llength $failures] checks"
}
if {$repeats < 1} {
    lappend problems "the model record holds no repeated recalibration"
}
foreach problem $problems {
    puts stderr "model bench: $problem"
}
exit [expr {[llength $problems] > 0}]
