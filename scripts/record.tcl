# Recorded runs of the design review, too long for CI. Each run's output,
# failures too, is kept in doc/runs/NAME.txt with the command and commit.
# usage: tclsh scripts/record.tcl OUTDIR [NAME ...]

set runs {
    cal_loop_tt             {cal_loop --corner tt}
    calibrate_plus2_tt      {calibrate --corner tt --samples 0 --at offset_mv=2}
    calibrate_minus2_tt     {calibrate --corner tt --samples 0 --at offset_mv=-2}
    calibrate_plus2_slow    {calibrate --corner slow_cold --samples 0 --at offset_mv=2}
    calibrate_minus2_slow   {calibrate --corner slow_cold --samples 0 --at offset_mv=-2}
    drift_gmin15_fast_hot   {drift --corner fast_hot}
    drift_gmin12_fast_hot   {drift --corner fast_hot --at gmin_value=1e-12}
    headroom_slow_cold      {headroom --corner slow_cold}
    readout_tt              {readout --corner tt}
    readout_slow_cold       {readout --corner slow_cold}
    readout_fast_hot        {readout --corner fast_hot}
}

set outdir [lindex $argv 0]
if {$outdir eq ""} {
    puts stderr "usage: record.tcl OUTDIR \[NAME ...\]"
    exit 2
}
set wanted [lrange $argv 1 end]
file mkdir $outdir

if {[catch {exec git rev-parse --short HEAD} commit]} {
    set commit "uncommitted"
}
if {![catch {exec git status --porcelain -- cells netlist benches rtl meas} dirty] && $dirty ne ""} {
    append commit " with uncommitted changes"
}

set failed 0
foreach {name arguments} $runs {
    if {[llength $wanted] && $name ni $wanted} {
        continue
    }
    set command [concat signoff sim signoff/heron.toml $arguments --out build/runs/$name]
    puts "run $name: $command"
    set status ok
    if {[catch {exec {*}$command 2>@1} output]} {
        set status failed
        incr failed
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
