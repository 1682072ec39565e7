package require Tcl 8.6
source [file join [file dirname [info script]] magic_ext.tcl]

namespace eval centroid {
    variable limit 0.1          ;# unit pitches, in x and in y

    # MATCHED GROUPS
    # Each group compares the centroids of exactly two members. A member is
    # either given by its own conditions or found by splitting the selection on
    # one terminal. Nets are matched by name, and a name also matches a
    # flattened label that ends in it (fb_a matches lna_fb.fb_a).
    #   model GLOB, w UM, l UM           device kind and size
    #   gate, diffusion, top, bottom,
    #   end, terminal NETS               a terminal of that kind on one of NETS
    #   block NETS                       the device's block touches one of NETS
    #   chain NETS                       the device's resistor chain ends on one of NETS
    #   split gate|diffusion|top|bottom|end|chain
    # A block is a set of devices joined by nets without a label, so in lna_core
    # each LNA is one block and each resistor string of lna_fb another.
    variable cores {
        lna_core {
            layout build/layout/lna_core.gds
            groups {
                pair_a          {select {model *pfet_01v8_lvt block inp_a} split gate}
                pair_b          {select {model *pfet_01v8_lvt block inp_b} split gate}
                mirror_a        {select {model *nfet_01v8_lvt w 20 l 20 block inp_a} split diffusion}
                mirror_b        {select {model *nfet_01v8_lvt w 20 l 20 block inp_b} split diffusion}
                degeneration_a  {select {model *res_high_po_0p69 block inp_a} split chain}
                degeneration_b  {select {model *res_high_po_0p69 block inp_b} split chain}
                r1a_r1b         {select {model *res_high_po_0p69} members {{chain out_a} {chain out_b}}}
                r1_r2           {select {model *res_high_po_0p69} members {{chain {out_a out_b}} {chain fb_a chain fb_b}}}
            }
        }
        cal_core {
            layout build/layout/cal_core.gds
            groups {
                hold_caps       {select {model *cap_mim_m3_1} members {{top hold_p} {top hold_n}}}
                replica_mirror  {select {model *pfet_01v8_lvt gate pbias} split diffusion}
                push_mirror     {select {model *pfet_01v8 gate push} split diffusion}
                pull_mirror     {select {model *pfet_01v8 gate pull} split diffusion}
                sink_mirror     {select {model *nfet_01v8 gate pull_low} split diffusion}
                class_ab_pair   {select {model *nfet_01v8_lvt w 4 l 4} members {{gate drive} {gate replica}}}
                trim_pair       {select {model *fet_01v8*} members {{gate hold_p} {gate hold_n}}}
                trim_tails      {select {model *nfet_01v8 gate ib_trim} members {{diffusion src_p} {diffusion src_n}}}
                trim_tail_ratio {select {model *nfet_01v8 gate ib_trim} members {{diffusion ib_trim} {diffusion {src_p src_n}}}}
            }
        }
    }

    # Cores checked by default
    variable drawn {lna_core cal_core}
}

# EXTRACTION
# Devices and nets of one flat .ext text. Every device keeps Magic's reference
# point, one corner of its channel or body, which is the same point on
# identical units placed alike, so it serves for centroids. A line that cannot
# be read fails the whole file.
proc centroid::parse {text {source extraction}} {
    set unit {}
    set params [dict create]
    set names [dict create]
    set devices {}
    set equivs {}
    foreach record [magic_ext::records $text $source centroid] {
        lassign $record number line
        set keyword [lindex $line 0]
        switch -- $keyword {
            scale {
                set length [lindex $line 3]
                if {![string is double -strict $length] || $length <= 0} {
                    error "centroid: $source line $number has no length scale: $line"
                }
                # The third figure is read as 1e-8 um a unit: sky130A writes
                # 500000 for its 5 nm grid, and a W of 5750 reads back as the
                # drawn 28.75 um.
                set unit [expr {$length * 1e-8}]
            }
            parameters {
                set mapping [dict create]
                foreach item [lrange $line 2 end] {
                    if {![regexp {^(\w+)=(\w+)(?:([+-]\d+))?$} $item -> key name offset]} {
                        error "centroid: $source line $number has a parameter that cannot be read: $item"
                    }
                    dict set mapping $key [list $name [expr {$offset eq "" ? 0 : $offset}]]
                }
                dict set params [lindex $line 1] $mapping
            }
            node - substrate {
                set name [lindex $line 1]
                dict set names $name $name
            }
            equiv {
                if {[llength $line] != 3} {
                    error "centroid: $source line $number cannot be read: $line"
                }
                lappend equivs [lrange $line 1 2]
            }
            device {
                if {$unit eq ""} {
                    error "centroid: $source has a device before its scale line (line $number)"
                }
                lappend devices [parse_device $line $unit $params "$source line $number"]
            }
        }
    }
    if {$unit eq ""} {
        error "centroid: $source has no scale line"
    }
    if {![llength $devices]} {
        error "centroid: $source has no devices"
    }

    set names [magic_ext::alias $names $equivs]

    # every terminal on the name of its net, then dummies: a device with all
    # of its terminals on one net
    set canonical {}
    foreach device $devices {
        foreach net [dict get $device all] {
            if {![dict exists $names $net]} {
                dict set names $net $net
            }
        }
        set roles [dict create]
        dict for {role nets} [dict get $device roles] {
            dict set roles $role [lsort -unique [lmap net $nets {dict get $names $net}]]
        }
        dict set device roles $roles
        dict set device all [lsort -unique [lmap net [dict get $device all] {dict get $names $net}]]
        dict set device dummy [expr {[llength [dict get $roles terminal]] <= 1}]
        lappend canonical $device
    }
    return [dict create devices $canonical names $names]
}

proc centroid::parse_device {line unit params where} {
    lassign $line - class model
    set corner [lrange $line 3 6]
    foreach value $corner {
        if {![string is integer -strict $value]} {
            error "centroid: $where has a device position that is not a number: $line"
        }
    }
    set index 7
    set values [dict create]
    while {$index < [llength $line] && [regexp {^(\w+)=(.*)$} [lindex $line $index] -> key value]} {
        if {![string is double -strict $value]} {
            error "centroid: $where has a parameter that is not a number: $line"
        }
        set name $key
        set offset 0
        if {[dict exists $params $model $key]} {
            lassign [dict get $params $model $key] name offset
        }
        dict set values $name [expr {($value + $offset) * $unit}]
        incr index
    }
    set substrate [lindex $line $index]
    set triples [lrange $line [expr {$index + 1}] end]
    if {$substrate eq "" || ![llength $triples] || [llength $triples] % 3} {
        error "centroid: $where has a device whose terminals cannot be read: $line"
    }
    set nets {}
    foreach {net length attributes} $triples {
        if {![string is integer -strict $length]} {
            error "centroid: $where has a device whose terminals cannot be read: $line"
        }
        lappend nets $net
    }

    # terminal kinds by device class
    set first [lindex $nets 0]
    set rest [lrange $nets 1 end]
    set roles [dict create]
    switch -glob -- $class {
        msubckt - mosfet {
            dict set roles gate [list $first]
            dict set roles diffusion [lsort -unique $rest]
            set matched [concat [list $first] $rest]
        }
        rsubckt {
            dict set roles end [lsort -unique $rest]
            set matched $rest
        }
        csubckt {
            dict set roles top [list $first]
            dict set roles bottom [lsort -unique $rest]
            set matched $nets
        }
        *subckt {
            set matched $nets
        }
        default {
            error "centroid: $where has a device class that is not handled: $class"
        }
    }
    dict set roles terminal [lsearch -all -inline -not -exact $matched None]
    lassign $corner x y
    set x [expr {$x * $unit}]
    set y [expr {$y * $unit}]

    # A mirror may pair units of different sizes, so a MOS device is placed at
    # the centre of its channel, not at the lower left corner that Magic gives.
    # The kit's generators draw the gate poly upright, so L runs along x and W
    # along y.
    if {$class in {msubckt mosfet}} {
        if {![dict exists $values l] || ![dict exists $values w]} {
            error "centroid: $where has a MOS device without l and w: $line"
        }
        set x [expr {$x + [dict get $values l] / 2.0}]
        set y [expr {$y + [dict get $values w] / 2.0}]
    }
    set all [lsearch -all -inline -not -exact [concat [list $substrate] $nets] None]
    return [dict create class $class model $model \
        x $x y $y params $values \
        roles $roles all $all resistor [string equal $class rsubckt]]
}

# NETS
proc centroid::labelled {net} {
    return [expr {[string index $net end] ne "#" && $net ne "None"}]
}

# Union-find over device indices
proc centroid::find {sets index} {
    upvar 1 $sets parent
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

proc centroid::join_sets {sets first second} {
    upvar 1 $sets parent
    set first [find parent $first]
    set second [find parent $second]
    if {$first != $second} {
        lset parent $second $first
    }
}

# BLOCKS AND CHAINS
# Blocks join devices through every net without a label. Chains join the
# resistors of one model through nets that carry nothing but their ends, so a
# chain stops at a labelled net, a device of another kind or a dummy.
proc centroid::topology {extraction} {
    set devices [dict get $extraction devices]
    set count [llength $devices]
    set on [dict create]
    set index 0
    foreach device $devices {
        foreach net [dict get $device all] {
            dict lappend on $net $index
        }
        incr index
    }

    set block {}
    set chain {}
    for {set index 0} {$index < $count} {incr index} {
        lappend block $index
        lappend chain $index
    }
    dict for {net members} $on {
        if {[labelled $net]} {
            continue
        }
        set members [lsort -unique -integer $members]
        foreach other [lrange $members 1 end] {
            join_sets block [lindex $members 0] $other
        }

        set ends 1
        set models {}
        foreach member $members {
            set device [lindex $devices $member]
            if {![dict get $device resistor] || [dict get $device dummy]} {
                set ends 0
                break
            }
            if {$net ni [dict get $device roles end]} {
                set ends 0
                break
            }
            lappend models [dict get $device model]
        }
        if {$ends && [llength $members] > 1 && [llength [lsort -unique $models]] == 1} {
            foreach other [lrange $members 1 end] {
                join_sets chain [lindex $members 0] $other
            }
        }
    }

    # nets touched by each block and each chain
    set block_nets [dict create]
    set chain_nets [dict create]
    set index 0
    foreach device $devices {
        set root [find block $index]
        foreach net [dict get $device all] {
            dict lappend block_nets $root $net
        }
        if {[dict get $device resistor] && ![dict get $device dummy]} {
            set root [find chain $index]
            foreach net [dict get $device roles end] {
                dict lappend chain_nets $root $net
            }
        }
        incr index
    }
    set blocks {}
    set chains {}
    for {set index 0} {$index < $count} {incr index} {
        set root [find block $index]
        lappend blocks [lsort -unique [dict get $block_nets $root]]
        set device [lindex $devices $index]
        if {[dict get $device resistor] && ![dict get $device dummy]} {
            set root [find chain $index]
            lappend chains [list $root [lsort -unique [dict get $chain_nets $root]]]
        } else {
            lappend chains {}
        }
    }
    return [dict create blocks $blocks chains $chains]
}

# SELECTION
# Conditions with their net names turned into extracted nets, once a group
proc centroid::resolved {names conditions} {
    if {[llength $conditions] % 2} {
        error "conditions are not key and value pairs: $conditions"
    }
    set out {}
    foreach {key value} $conditions {
        switch -- $key {
            model - w - l {
                lappend out $key $value
            }
            gate - diffusion - top - bottom - end - terminal - block - chain {
                lappend out $key [lmap name $value {magic_ext::resolve $names $name}]
            }
            default {
                error "unknown condition $key"
            }
        }
    }
    return $out
}

proc centroid::touches {nets wanted} {
    foreach net $wanted {
        if {$net in $nets} {
            return 1
        }
    }
    return 0
}

proc centroid::satisfies {device block chain conditions} {
    foreach {key value} $conditions {
        switch -- $key {
            model {
                if {![string match $value [dict get $device model]]} {
                    return 0
                }
            }
            w - l {
                set params [dict get $device params]
                if {![dict exists $params $key] || abs([dict get $params $key] - $value) > 1e-4} {
                    return 0
                }
            }
            block {
                if {![touches $block $value]} {
                    return 0
                }
            }
            chain {
                if {![llength $chain] || ![touches [lindex $chain 1] $value]} {
                    return 0
                }
            }
            default {
                set roles [dict get $device roles]
                if {![dict exists $roles $key] || ![touches [dict get $roles $key] $value]} {
                    return 0
                }
            }
        }
    }
    return 1
}

# Indices of the devices that meet the conditions, out of the given ones
proc centroid::matching {extraction topology indices conditions} {
    set conditions [resolved [dict get $extraction names] $conditions]
    set devices [dict get $extraction devices]
    set blocks [dict get $topology blocks]
    set chains [dict get $topology chains]
    set found {}
    foreach index $indices {
        if {[satisfies [lindex $devices $index] [lindex $blocks $index] [lindex $chains $index] $conditions]} {
            lappend found $index
        }
    }
    return $found
}

# The member devices of one group, as a list of two index lists. Dummies are
# never members.
proc centroid::members {extraction topology group} {
    set devices [dict get $extraction devices]
    set active {}
    for {set index 0} {$index < [llength $devices]} {incr index} {
        if {![dict get [lindex $devices $index] dummy]} {
            lappend active $index
        }
    }
    set selected [matching $extraction $topology $active [dict get $group select]]
    if {![llength $selected]} {
        error "no device matches [dict get $group select]"
    }

    if {[dict exists $group split]} {
        set role [dict get $group split]
        set keyed [dict create]
        foreach index $selected {
            set device [lindex $devices $index]
            if {$role eq "chain"} {
                set chain [lindex [dict get $topology chains] $index]
                if {![llength $chain]} {
                    error "a selected device is not in a resistor chain"
                }
                set key [lindex $chain 0]
            } elseif {[dict exists $device roles $role]} {
                set key [dict get $device roles $role]
            } else {
                error "a selected device has no $role terminal"
            }
            dict lappend keyed $key $index
        }
        set found [lmap key [lsort [dict keys $keyed]] {dict get $keyed $key}]
    } else {
        set found {}
        foreach conditions [dict get $group members] {
            set member [matching $extraction $topology $selected $conditions]
            if {![llength $member]} {
                error "no device matches member $conditions"
            }
            lappend found $member
        }
    }
    if {[llength $found] != 2} {
        error "found [llength $found] members, not 2"
    }
    foreach index [lindex $found 1] {
        if {$index in [lindex $found 0]} {
            error "a device is in both members"
        }
    }
    return $found
}

# MEASUREMENT
# Smallest spacing between rows or columns, or 0 when there is only one.
# Coordinates within 50 nm are one row, so that a unit turned over and
# snapped one grid step away does not set a pitch of 5 nm.
proc centroid::pitch {values} {
    set distinct {}
    set last {}
    foreach value [lsort -real $values] {
        if {$last eq "" || $value - $last > 0.05} {
            lappend distinct $value
        }
        set last $value
    }
    set smallest 0.0
    for {set index 1} {$index < [llength $distinct]} {incr index} {
        set step [expr {[lindex $distinct $index] - [lindex $distinct $index-1]}]
        if {$smallest == 0.0 || $step < $smallest} {
            set smallest $step
        }
    }
    return $smallest
}

# One group's offset of the second member's centroid from the first, in unit
# pitches along x and y. The pitch on each axis is the smallest spacing of the
# units on it; a pattern on one line takes its pitch along the line for both.
proc centroid::measure {extraction topology group} {
    set devices [dict get $extraction devices]
    set members [members $extraction $topology $group]
    set xs {}
    set ys {}
    set centres {}
    foreach member $members {
        set sum_x 0.0
        set sum_y 0.0
        foreach index $member {
            set device [lindex $devices $index]
            set sum_x [expr {$sum_x + [dict get $device x]}]
            set sum_y [expr {$sum_y + [dict get $device y]}]
            lappend xs [dict get $device x]
            lappend ys [dict get $device y]
        }
        lappend centres [expr {$sum_x / [llength $member]}] [expr {$sum_y / [llength $member]}]
    }
    set pitch_x [pitch $xs]
    set pitch_y [pitch $ys]
    if {$pitch_x == 0.0} {
        set pitch_x $pitch_y
    }
    if {$pitch_y == 0.0} {
        set pitch_y $pitch_x
    }
    if {$pitch_x == 0.0} {
        error "every unit sits at one point"
    }
    lassign $centres x1 y1 x2 y2
    set offset_x [expr {($x2 - $x1) / $pitch_x}]
    set offset_y [expr {($y2 - $y1) / $pitch_y}]

    # rounding noise of the sums printed as zero, not as -0.000
    foreach axis {offset_x offset_y} {
        if {abs([set $axis]) < 1e-9} {
            set $axis 0.0
        }
    }
    return [dict create x $offset_x y $offset_y \
        offset [expr {max(abs($offset_x), abs($offset_y))}] \
        pitch_x $pitch_x pitch_y $pitch_y \
        units [list [llength [lindex $members 0]] [llength [lindex $members 1]]]]
}

# CHECK
# One result a group: name, verdict (met or failed) and the line to print.
# A group that cannot be measured fails with its reason.
proc centroid::check {core groups text {source extraction}} {
    variable limit
    set extraction [parse $text $source]
    set topology [topology $extraction]
    set results {}
    dict for {name group} $groups {
        if {[catch {measure $extraction $topology $group} figures]} {
            lappend results [list $name failed "$core $name: FAILED, $figures"]
            continue
        }
        set verdict [expr {[dict get $figures offset] <= $limit ? "met" : "failed"}]
        set line [format "%s %s: %.3f pitch (x %+.3f of %.3f um, y %+.3f of %.3f um, units %s) %s" \
            $core $name [dict get $figures offset] \
            [dict get $figures x] [dict get $figures pitch_x] \
            [dict get $figures y] [dict get $figures pitch_y] \
            [join [dict get $figures units] /] \
            [expr {$verdict eq "met" ? "met" : "FAILED, over $limit pitch"}]]
        lappend results [list $name $verdict $line $figures]
    }
    return $results
}

proc centroid::check_file {core groups path} {
    return [check $core $groups [text::slurp $path centroid] $path]
}

# LISTED MISSES
# Groups that signoff/pending lists as not yet met, as "centroid:CORE:GROUP
# reason" rows. Returns the list of CORE GROUP pairs; a row without a reason
# is an error.
proc centroid::listed {text} {
    set listed {}
    foreach line [split $text \n] {
        if {![string match centroid:* $line]} {
            continue
        }
        if {![regexp {^centroid:(\S+):(\S+)\s+\S} $line -> core group]} {
            error "centroid: pending row without core, group or reason: '$line'"
        }
        lappend listed [list $core $group]
    }
    return $listed
}
