package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set project [file dirname $here]
source [file join $project meas hold_symmetry.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc line_of {result prefix} {
    foreach line [dict get $result lines] {
        if {[string match "$prefix*" $line]} {
            return $line
        }
    }
    return "no line $prefix"
}

# HAND-WRITTEN EXTRACTIONS
# The clean case carries the figures of the drawn cal_core rounded to 0.1 aF:
# twins on both sides, sw_b under two names joined by an equiv line, and cal
# coupled to vdd, which no node of the pair sees.
test clean-met {a pair within every bound is met, with each figure printed} -body {
    set result [symmetry::check_file [case symmetry_clean.txt]]
    list [dict get $result failures] [llength [dict get $result lines]] \
        [line_of $result "largest coupling"] [line_of $result "largest junction area"]
} -result {{} 13 {largest coupling difference: 143.80 aF (src_p+src_n), at most 780 aF, met} {largest junction area difference: 0.0000 um2 (ndiff), at most 0.08 um2, met}}

test twins-summed {a twin pair counts as one net, cross couplings included} -body {
    line_of [symmetry::check_file [case symmetry_clean.txt]] "coupling src_p+src_n"
} -result {coupling src_p+src_n: hold_p 1320.70 aF, hold_n 1464.50 aF, difference -143.80 aF}

test alias-summed {couplings under an alias add to the net's own} -body {
    line_of [symmetry::check_file [case symmetry_clean.txt]] "coupling sw_b"
} -result {coupling sw_b: hold_p 34.90 aF, hold_n 25.00 aF, difference +9.90 aF}

test reference-apart {the substrate is printed as the reference and never judged} -body {
    line_of [symmetry::check_file [case symmetry_clean.txt]] "coupling vss"
} -result {coupling vss: hold_p 1109.930 fF, hold_n 1108.590 fF, the reference, which only adds to C_H}

test untouched-net {a net coupled to neither hold node is left out} -body {
    line_of [symmetry::check_file [case symmetry_clean.txt]] "coupling cal:"
} -result {coupling cal: hold_p 4.10 aF, hold_n 4.20 aF, difference -0.10 aF}

test no-twins {without the twin list each twin is a net of its own, and src_n fails worst} -body {
    set result [symmetry::check [text::slurp [case symmetry_clean.txt] test] test {}]
    list [line_of $result "coupling trim.src_p"] [dict get $result failures]
} -result {{coupling trim.src_p: hold_p 1200.50 aF, hold_n 268.30 aF, difference +932.20 aF} {{coupling of trim.src_n}}}

test coupling-fails {1.2 fF more from cal to hold_p fails with its figure} -body {
    set result [symmetry::check_file [case symmetry_cal_skew.txt]]
    list [dict get $result failures] [line_of $result "largest coupling"]
} -result {{{coupling of cal}} {largest coupling difference: 1199.90 aF (cal), at most 780 aF, FAILED}}

test junction-fails {0.1 um2 and 0.3 um more n+ junction on hold_p fail both bounds} -body {
    set result [symmetry::check_file [case symmetry_junction.txt]]
    list [dict get $result failures] [line_of $result "junction ndiff"]
} -result {{{junction area of ndiff} {junction perimeter of ndiff}} {junction ndiff: area hold_p 0.2218 um2, hold_n 0.1218 um2, difference +0.1000 um2; perimeter 1.720 um, 1.420 um, difference +0.300 um}}

# FAILURES
test no-junctions {hold nodes without a junction fail, since the switches are missing} -body {
    set zeros [lrepeat 48 0]
    set text "scale 1000 1 500000\nresistclasses [lrepeat 24 1]\n"
    foreach name {hold_p hold_n cal} {
        append text "node \"$name\" 0 0 0 0 m1 $zeros\n"
    }
    append text "cap \"cal\" \"hold_p\" 4.1\ncap \"cal\" \"hold_n\" 4.2\n"
    set result [symmetry::check $text test {}]
    list [dict get $result failures] [line_of $result "junction"]
} -result {{{no junction on the pair}} {junction: none on either node, FAILED}}

test missing-node {an extraction without hold_n fails} -body {
    symmetry::check_file [case symmetry_no_hold_n.txt]
} -returnCodes error -result {symmetry: no net hold_n in the extraction}

test missing-twin {a twin that is not in the extraction fails} -body {
    symmetry::check [text::slurp [case symmetry_clean.txt] test] test {{src_p src_x}}
} -returnCodes error -result {symmetry: no net src_x in the extraction}

test garbled {a capacitance with a unit stuck to it fails} -body {
    symmetry::check_file [case symmetry_garbled.txt]
} -returnCodes error -match glob -result {*line 24 has a capacitance that cannot be read*}

test short-node {a node line without every resist class fails} -body {
    symmetry::check_file [case symmetry_short_node.txt]
} -returnCodes error -match glob -result {*line 12 does not hold 24 areas and perimeters*}

test missing-file {a missing extraction fails} -body {
    symmetry::check_file [case symmetry_no_such_file.txt]
} -returnCodes error -match glob -result {symmetry: cannot read*}

test not-flat {a subcell use fails, since its wires would be left out} -body {
    symmetry::check "scale 1000 1 500000\nuse cal_hold cal_hold_0 1 0 0 0 1 0\n"
} -returnCodes error -match glob -result {*is not flat*}

test other-classes {an extraction of another resist class count fails} -body {
    symmetry::check "scale 1000 1 500000\nresistclasses 120000 197000\n"
} -returnCodes error -match glob -result {*has 2 resist classes, not the 24 of sky130A}

test no-scale {an extraction without a scale line fails} -body {
    symmetry::check "cap \"cal\" \"hold_p\" 4.1\n"
} -returnCodes error -match glob -result {*has a capacitance before its scale line*}

test unknown-keyword {a line of an unknown kind fails} -body {
    symmetry::check "scale 1000 1 500000\nwire hold_p 1 2\n"
} -returnCodes error -match glob -result {*line 2 has an unknown keyword*}

# DRAWN CORE AND ITS PLANTED ASYMMETRY
# The patched copy is drawn and extracted under a scratch folder, never in build/.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] symmetry_test_[pid]]

proc run_in {folder args} {
    set old [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$args 2>@1} output options]
    } finally {
        cd $old
    }
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc draw {name patch} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy [file join $::project layout] $folder
    lassign [run_in $folder patch -p1 -s -i $patch] status output
    if {$status} {
        error "patch failed: $output"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    run_in $folder timeout 600 magic -dnull -noconsole -rcfile $rc layout/cal_core.tcl < /dev/null
    if {![file exists [file join $folder build layout cal_core.gds]]} {
        error "$name: layout/cal_core.tcl wrote no GDS"
    }
    return [run_in $folder tclsh [file join $::project scripts symmetry.tcl] \
        -root $folder -work [file join $folder work]]
}

file mkdir $scratch
set wired [draw wired [file join $here faults hold_wire_asymmetry.patch]]

test fault-wire-caught {cal run over the hold_p bus fails the check on its own coupling} -body {
    set output [lindex $wired 1]
    set cal [lsearch -inline [split $output \n] "cal_core coupling cal: *"]
    list [lindex $wired 0] [regexp {difference \+(\d+)\.\d+ aF$} $cal -> added] [expr {$added > 1500}] \
        [lindex [split [string trim $output] \n] end]
} -result {1 1 1 {symmetry: FAIL (coupling of cal)}}

test fault-wire-only-cal {every other figure of the patched core stays within its bound} -body {
    lsearch -all -inline [split [lindex $wired 1] \n] "*FAILED*"
} -match glob -result {{cal_core largest coupling difference: * aF (cal), at most 780 aF, FAILED}}

test missing-layout {a root without cal_core's layout fails} -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    run_in $empty tclsh [file join $project scripts symmetry.tcl] -root $empty -work [file join $empty work]
} -result {1 {cal_core: FAILED, no layout build/layout/cal_core.gds
symmetry: FAIL (cal_core)}}

test garbled-layout {a GDS that Magic cannot read fails} -body {
    set bad [file join $scratch bad]
    file mkdir [file join $bad build layout]
    set channel [open [file join $bad build layout cal_core.gds] w]
    puts $channel "not a stream file"
    close $channel
    lassign [run_in $bad tclsh [file join $project scripts symmetry.tcl] -root $bad -work [file join $bad work]] \
        status output
    list $status [string match "cal_core: FAILED, *" $output] [lindex [split [string trim $output] \n] end]
} -result {1 1 {symmetry: FAIL (cal_core)}}

file delete -force $scratch
cleanupTests
