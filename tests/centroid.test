package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set project [file dirname $here]
source [file join $project meas centroid_groups.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# Lines of a check, or the error it raised
proc lines {groups name} {
    set out {}
    foreach result [centroid::check_file test $groups [case $name]] {
        lappend out [lindex $result 2]
    }
    return $out
}

proc figure {groups name group key} {
    foreach result [centroid::check_file test $groups [case $name]] {
        if {[lindex $result 0] eq $group} {
            return [format %.3f [dict get [lindex $result 3] $key]]
        }
    }
    error "no group $group"
}

proc verdicts {groups name} {
    set out {}
    foreach result [centroid::check_file test $groups [case $name]] {
        lappend out [lindex $result 0] [lindex $result 1]
    }
    return $out
}

set pair {pair {select {model *pfet_01v8_lvt} members {{gate in_p} {gate in_n}}}}
set pair_swapped {pair {select {model *pfet_01v8_lvt} members {{gate in_n} {gate in_p}}}}
set string_groups {
    r1a_r1b {select {model *res_high_po_0p69} members {{chain out_a} {chain out_b}}}
    r1_r2   {select {model *res_high_po_0p69} members {{chain {out_a out_b}} {chain fb_a chain fb_b}}}
}

# COMMON CENTROID
# Two columns at 23 um and rows at 31 um, so a mix-up of the axes or their
# pitches gives 0.37 or 0.68 pitch, not 0.5.
test common {A B B A beside B A A B shares one centroid, dummies left out} -body {
    lines $pair centroid_common_ext.txt
} -result {{test pair: 0.000 pitch (x +0.000 of 23.000 um, y +0.000 of 31.000 um, units 4/4) met}}

test slip-x {one row swapped moves the second member half a column to the left} -body {
    list [figure $pair centroid_slip_x_ext.txt pair x] [figure $pair centroid_slip_x_ext.txt pair y] \
        [figure $pair centroid_slip_x_ext.txt pair offset]
} -result {-0.500 0.000 0.500}

test slip-x-swapped {members in the other order flip the sign only} -body {
    list [figure $pair_swapped centroid_slip_x_ext.txt pair x] [figure $pair_swapped centroid_slip_x_ext.txt pair offset]
} -result {0.500 0.500}

test slip-y {one column read A B A B moves the second member half a row up} -body {
    list [figure $pair centroid_slip_y_ext.txt pair x] [figure $pair centroid_slip_y_ext.txt pair y] \
        [figure $pair centroid_slip_y_ext.txt pair offset]
} -result {0.000 0.500 0.500}

test slip-y-swapped {members in the other order flip the sign only} -body {
    list [figure $pair_swapped centroid_slip_y_ext.txt pair y] [figure $pair_swapped centroid_slip_y_ext.txt pair offset]
} -result {-0.500 0.500}

test slip-fails {half a pitch fails the group with its figure} -body {
    lines $pair centroid_slip_x_ext.txt
} -result {{test pair: 0.500 pitch (x -0.500 of 23.000 um, y +0.000 of 31.000 um, units 4/4) FAILED, over 0.1 pitch}}

test pitch-snap {coordinates within 50 nm are one column} -body {
    list [centroid::pitch {0.0 23.005 0.005 23.0 46.0}] [centroid::pitch {4.2 4.2}]
} -result {23.0 0.0}

# RESISTOR CHAINS
# R2 (L0, R0) in the middle, R1a from out_a through L1 and R2 to fb_a, R1b the
# mirror image, dummies at both ends; fb_a and fb_b are flattened labels.
test chain-r1a-r1b {mirror-image chains one slot off each side are one pitch apart} -body {
    list [figure $string_groups centroid_string_ext.txt r1a_r1b x] [figure $string_groups centroid_string_ext.txt r1a_r1b offset]
} -result {-1.000 1.000}

test chain-r1-r2 {R1 and R2 share their centroid} -body {
    list [figure $string_groups centroid_string_ext.txt r1_r2 offset] \
        [dict get [lindex [centroid::check_file test $string_groups [case centroid_string_ext.txt]] 1 3] units]
} -result {0.000 {4 2}}

test verdicts-each-group {a failed group does not hide a met one, in either order} -body {
    set reversed [dict create r1_r2 [dict get $string_groups r1_r2] r1a_r1b [dict get $string_groups r1a_r1b]]
    list [verdicts $string_groups centroid_string_ext.txt] [verdicts $reversed centroid_string_ext.txt]
} -result {{r1a_r1b failed r1_r2 met} {r1_r2 met r1a_r1b failed}}

test chain-split {the string splits into three chains, which is not a pair} -body {
    lines {chains {select {model *res_high_po_0p69} split chain}} centroid_string_ext.txt
} -result {{test chains: FAILED, found 3 members, not 2}}

# TABLE OF CAL_CORE
# Capacitors A B B A B A A B, the replica mirror, the dividing mirrors with
# their small output units in the middle (W 1.5 um, L 20 um beside W 4 um,
# L 4 um, centred alike), the NMOS mirror read D M19 M20 M19 M20 D, the
# class-AB pair and the trim pair A B B A, the tails D A B C C B A D, and the
# two T-switches as mirror twins about x = 0, which no group compares.
test cal-core-table {the cal_core groups find their members by net name} -body {
    set groups [dict get $centroid::cores cal_core groups]
    set out {}
    foreach result [centroid::check test $groups [text::slurp [case centroid_cal_rows_ext.txt] test]] {
        lappend out [lindex $result 0] [lindex $result 1] [format %.3f [dict get [lindex $result 3] x]] \
            [dict get [lindex $result 3] units]
    }
    set out
} -result {hold_caps met 0.000 {4 4} replica_mirror met 0.000 {2 2} push_mirror met 0.000 {2 4} pull_mirror met 0.000 {4 2} sink_mirror failed -1.000 {2 2} class_ab_pair met 0.000 {2 2} trim_pair met 0.000 {2 2} trim_tails met 0.000 {2 2} trim_tail_ratio met 0.000 {2 4}}

test channel-centre {a MOS unit counts at the centre of its channel, not at its corner} -body {
    set text "scale 1000 1 500000\n"
    append text {device msubckt sky130_fd_pr__pfet_01v8 -400 -400 -399 -399 l=800 w=800 "vdd" "g" 1600 0 "vdd" 800 0 "a" 800 0} \n
    append text {device msubckt sky130_fd_pr__pfet_01v8 -2000 -150 -1999 -149 l=4000 w=300 "vdd" "g" 8000 0 "vdd" 300 0 "b" 300 0} \n
    set devices [dict get [centroid::parse $text] devices]
    lmap device $devices {list [dict get $device x] [dict get $device y]}
} -result {{0.0 0.0} {0.0 0.0}}

# FAILURES
test missing-net {a net that is not in the extraction fails its group} -body {
    lines {pair {select {model *pfet_01v8_lvt} members {{gate in_p} {gate in_x}}}} centroid_common_ext.txt
} -result {{test pair: FAILED, no net in_x in the extraction}}

test empty-member {a member without devices fails its group} -body {
    lines {pair {select {model *pfet_01v8_lvt} members {{gate in_p} {gate out_p}}}} centroid_common_ext.txt
} -match glob -result {{test pair: FAILED, no device matches member*}}

test missing-file {a missing extraction fails} -body {
    centroid::check_file test $pair [case centroid_no_such_file_ext.txt]
} -returnCodes error -match glob -result {centroid: cannot read*}

test garbled {a word in place of a position fails} -body {
    centroid::check_file test $pair [case centroid_garbled_ext.txt]
} -returnCodes error -match glob -result {*line 19 has a device position that is not a number*}

test cut {a device line cut short fails} -body {
    centroid::check_file test $pair [case centroid_cut_ext.txt]
} -returnCodes error -match glob -result {*has a device whose terminals cannot be read*}

test no-devices {an extraction without devices fails} -body {
    centroid::check_file test $pair [case centroid_no_devices_ext.txt]
} -returnCodes error -match glob -result {*has no devices}

test mos-without-size {a MOS device without its W fails, since its centre is unknown} -body {
    centroid::check test $pair "scale 1000 1 500000\ndevice msubckt sky130_fd_pr__pfet_01v8_lvt 0 0 1 1 l=3800 \"tail\" \"in_p\" 7600 0 \"out_n\" 5750 0 \"tail\" 5750 0\n"
} -returnCodes error -match glob -result {*has a MOS device without l and w*}

test not-flat {a subcell use fails, since its devices would be left out} -body {
    centroid::check test $pair "scale 1000 1 500000\nuse lna lna_a 1 0 0 0 1 0\n"
} -returnCodes error -match glob -result {*is not flat*}

# DRAWN CORE AND ITS PLANTED FAULT
# Both copies are drawn and extracted under a scratch folder, never in build/.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] centroid_test_[pid]]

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

# A project root of its own with an empty pending list
proc root_folder {folder} {
    file mkdir [file join $folder signoff]
    close [open [file join $folder signoff pending] w]
}

proc draw {name core patch} {
    set folder [file join $::scratch $name]
    root_folder $folder
    file copy [file join $::project layout] $folder
    if {$patch ne ""} {
        lassign [run_in $folder patch -p1 -s -i $patch] status output
        if {$status} {
            error "patch failed: $output"
        }
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    run_in $folder timeout 600 magic -dnull -noconsole -rcfile $rc layout/$core.tcl < /dev/null
    if {![file exists [file join $folder build layout $core.gds]]} {
        error "$name: layout/$core.tcl wrote no GDS"
    }
    return [run_in $folder tclsh [file join $::project scripts centroid.tcl] \
        -root $folder -work [file join $folder work] $core]
}

proc group_line {output group {core lna_core}} {
    foreach line [split $output \n] {
        if {[string match "$core $group: *" $line]} {
            return $line
        }
    }
    return "no line for $group"
}

file mkdir $scratch
set clean [draw clean lna_core ""]
set slipped [draw slipped lna_core [file join $here faults lna_pattern_slip.patch]]
set mirror_slipped [draw mirror_slipped cal_core [file join $here faults cal_core_mirror_slip.patch]]

test fault-slip-caught {the pattern slip fails both pairs by half a column} -body {
    list [lindex $slipped 0] [group_line [lindex $slipped 1] pair_a] [group_line [lindex $slipped 1] pair_b]
} -result {1 {lna_core pair_a: 0.500 pitch (x -0.500 of 23.000 um, y +0.000 of 31.000 um, units 4/4) FAILED, over 0.1 pitch} {lna_core pair_b: 0.500 pitch (x +0.500 of 23.000 um, y +0.000 of 31.000 um, units 4/4) FAILED, over 0.1 pitch}}

test fault-slip-mirror {the mirror loads share the list and slip with it} -body {
    list [string match *FAILED* [group_line [lindex $slipped 1] mirror_a]] \
        [string match *FAILED* [group_line [lindex $slipped 1] mirror_b]]
} -result {1 1}

test fault-clean-groups {without the patch the pairs and mirrors are met at zero} -body {
    lmap group {pair_a pair_b mirror_a mirror_b} {
        string match "lna_core $group: 0.000 pitch (x +0.000 * y +0.000 *) met" [group_line [lindex $clean 1] $group]
    }
} -result {1 1 1 1}

test fault-clean-passes {without the patch the whole core passes} -body {
    list [lindex $clean 0] [lindex [split [string trim [lindex $clean 1]] \n] end]
} -result {0 {centroid: PASS, 8 groups in lna_core}}

test fault-mirror-slip-caught {the slip in cal_hold's NMOS mirror fails that group by one column} -body {
    list [lindex $mirror_slipped 0] [group_line [lindex $mirror_slipped 1] sink_mirror cal_core] \
        [lindex [split [string trim [lindex $mirror_slipped 1]] \n] end]
} -result {1 {cal_core sink_mirror: 1.000 pitch (x -1.000 of 21.200 um, y +0.000 of 21.200 um, units 2/2) FAILED, over 0.1 pitch} {centroid: FAIL (cal_core sink_mirror)}}

test missing-layout {a listed core without its layout fails} -body {
    set empty [file join $scratch empty]
    root_folder $empty
    run_in $empty tclsh [file join $project scripts centroid.tcl] -root $empty -work [file join $empty work] lna_core
} -result {1 {lna_core: FAILED, no layout build/layout/lna_core.gds
centroid: FAIL (lna_core)}}

test garbled-layout {a GDS that Magic cannot read fails} -body {
    set bad [file join $scratch bad]
    root_folder $bad
    file mkdir [file join $bad build layout]
    set channel [open [file join $bad build layout lna_core.gds] w]
    puts $channel "not a stream file"
    close $channel
    lassign [run_in $bad tclsh [file join $project scripts centroid.tcl] -root $bad -work [file join $bad work] lna_core] \
        status output
    list $status [string match "lna_core: FAILED, *" $output] [lindex [split [string trim $output] \n] end]
} -result {1 1 {centroid: FAIL (lna_core)}}

test listed-pending {a listed group is a miss of its own} -body {
    set found [file join $scratch listed]
    root_folder $found
    centroid::listed "readout_cpu  the readout bench\ncentroid:cal_core:switches  mirror twins\ncentroid:lna_core:r1a_r1b  a slip"
} -result {{cal_core switches} {lna_core r1a_r1b}}

test listed-no-reason {a pending row of the check without a reason fails} -body {
    centroid::listed "centroid:cal_core:switches"
} -returnCodes error -match glob -result {centroid: pending row without core, group or reason*}

test listed-no-pending {a root without signoff/pending fails} -body {
    set bare [file join $scratch bare]
    file mkdir $bare
    lindex [run_in $bare tclsh [file join $project scripts centroid.tcl] -root $bare -work [file join $bare work] lna_core] 0
} -result 1

file delete -force $scratch
cleanupTests
