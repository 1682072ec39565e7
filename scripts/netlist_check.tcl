source [file join [file dirname [file normalize [info script]]] .. meas net_connections.tcl]

# A net with one connection floats inside its cell, and a calibration loop
# around it would hide that by storing a false offset.
# hold_p and hold_n leave cal_core only so that the held-state benches can
# tie them, so they have one connection in the zone by design.
set cells {
    netlist/heron_zone.spice heron_zone {hold_p hold_n}
    netlist/shared_core.spice shared_core {}
    netlist/heron_readout.spice heron_readout {}
}
if {[llength $argv]} {
    set cells $argv
}

set status 0
foreach {path cell probes} $cells {
    if {[catch {nets::single [nets::count [text::slurp $path netlist_check] $cell] $probes} single]} {
        puts "$cell: FAILED, $single"
        set status 1
    } elseif {[llength $single]} {
        puts "$cell: FAILED, single connection on [join $single {, }]"
        set status 1
    } else {
        puts "$cell: no net with a single connection[expr {[llength $probes] ? " besides [join $probes {, }]" : ""}]"
    }
}
puts "netlist check: [expr {$status ? {FAIL} : {PASS}}]"
exit $status
