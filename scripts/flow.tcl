package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas flow_reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# TOOLS AND KIT
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool: $tool"
    }
}

# RUN FOLDER
# Under signoff every run has its own folder. Otherwise build/flow is
# emptied first, so that nothing of an earlier run is taken for this one.
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
    file delete -force $work
}
file mkdir $work

set stock [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]

set names {RESULTS_DIR REPORTS_DIR LOG_DIR NUM_CORES KLAYOUT_DRC_FILE
           SLOW_LIB_FILES FAST_LIB_FILES HERON_SLOW_RCX HERON_FAST_RCX HERON_SDC}
if {[catch {exec {*}$stock --no-print-directory {*}[lmap name $names {string cat print- $name}]} printed]} {
    fail "cannot read the flow's variables: $printed"
}
foreach name $names {
    if {![regexp -line "^$name: (\\S.*)\$" $printed -> value]} {
        fail "the flow has no value for $name"
    }
    set flow($name) [string trim $value]
}

# DRC DECK
# The platform's KLayout deck runs four threads. A copy with one thread
# keeps the whole flow within two cores.
set deck [text::slurp $flow(KLAYOUT_DRC_FILE) flow]
if {[regexp -all -line {^threads\(\d+\)$} $deck] != 1} {
    fail "$flow(KLAYOUT_DRC_FILE) does not set its thread count on one line"
}
regsub -line {^threads\(\d+\)$} $deck {threads(1)} deck
set local_deck [file join $work drc_one_thread.lydrc]
set channel [open $local_deck w]
puts -nonewline $channel $deck
close $channel

# STOCK FLOW
# The flow's report images start Qt, whose runtime folder would otherwise
# default to a shared one under /tmp.
set runtime [file join $work runtime]
file mkdir $runtime
file attributes $runtime -permissions 0700
set ::env(XDG_RUNTIME_DIR) $runtime

set log [file join $work flow.log]
set start [clock milliseconds]
if {[catch {exec {*}$stock KLAYOUT_DRC_FILE=$local_deck finish drc >& $log}]} {
    fail "the stock flow stopped, see $log"
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# VIOLATIONS
set route_log [file join $flow(LOG_DIR) 5_2_route.log]
if {[catch {
    set routing [flow::route_violations $route_log [file join $flow(REPORTS_DIR) 5_route_drc.rpt]]
    set antennas [flow::antenna_violations $route_log]
    set drc [flow::drc_items [file join $flow(REPORTS_DIR) 6_drc.lyrdb]]
} message]} {
    fail $message
}

# SLACK AT EACH CORNER
set odb [file join $flow(RESULTS_DIR) 6_final.odb]
if {![file exists $odb]} {
    fail "no routed block at $odb"
}
foreach corner {slow fast} {
    set upper [string toupper $corner]
    set corner_log [file join $work slack_$corner.log]
    set ::env(HERON_CORNER) $corner
    set ::env(HERON_LIB) $flow(${upper}_LIB_FILES)
    set ::env(HERON_RCX) $flow(HERON_${upper}_RCX)
    set ::env(HERON_SDC) $flow(HERON_SDC)
    set ::env(HERON_ODB) $odb
    set ::env(HERON_SPEF) [file join $work $corner.spef]
    if {[catch {exec openroad -exit -no_init -no_splash -threads $flow(NUM_CORES) \
            [file join $root flow slack.tcl] >& $corner_log}]} {
        fail "timing at the $corner corner stopped, see $corner_log"
    }
    if {[catch {flow::slacks $corner_log} slack($corner)]} {
        fail $slack($corner)
    }
}

# FIGURES
puts "flow: stock flow in [format %.0f $seconds] s on $flow(NUM_CORES) cores, logs in $work"
puts "flow: routing $routing, antenna nets $antennas, layout DRC $drc"
foreach corner {slow fast} {
    puts [format "flow: %s corner setup %.4f ns, hold %.4f ns" $corner \
        [dict get $slack($corner) setup] [dict get $slack($corner) hold]]
}
puts "violations = [expr {$routing + $antennas + $drc}]"
puts "slack_slow_ns = [flow::worst_slack $slack(slow)]"
puts "slack_fast_ns = [flow::worst_slack $slack(fast)]"
