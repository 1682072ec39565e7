source [file join [file dirname [file normalize [info script]]] .. meas analysis_time.tcl]

# ngspice's analysis time: the kit library load of each run is not in it.
if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/bench_cpu.tcl CONFIG_FOLDER ..."
    exit 2
}
set status 0
foreach folder $argv {
    if {[catch {benchcpu::table [benchcpu::collect [file join $folder spec]]} lines]} {
        puts "bench CPU of $folder: FAILED, $lines"
        set status 1
        continue
    }
    puts "bench CPU of $folder, analysis time summed over its runs:"
    puts [join $lines \n]
}
exit $status
