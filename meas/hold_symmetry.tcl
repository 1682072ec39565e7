package require Tcl 8.6
source [file join [file dirname [info script]] magic_ext.tcl]

namespace eval symmetry {
    variable pair {hold_p hold_n}

    # COUPLING BOUND
    # 1 mV at out, a thirtieth of the calibration error allowed, is 87 uV
    # across the hold pair at fast_hot (11.5 V/V from the pair to out), or
    # 1.55 fC on the 17.8 pF that each capacitor falls to at its low corner.
    # A net that steps by the full 1.98 V supply puts that charge on one node
    # and not the other with 0.78 fF of difference. cal, preset and the switch
    # drives make that full step at the hold edge, and every other net moves
    # less, so one bound serves them all.
    variable coupling_limit 780.0       ;# aF

    # JUNCTION BOUND
    # The cal_drift row fails near 0.17 pA of leakage mismatch between the
    # hold nodes, and the switches' own subthreshold leakage takes most of it,
    # so drawn junctions get a tenth, 17 fA. At 70 C the kit's n+ junction
    # leaks about 0.21 pA/um2 and the larger sidewall term (p+) 0.066 pA/um
    # (jss and jsws scaled from 30 C by njs and xtis).
    variable area_limit 0.08            ;# um2, each diffusion class
    variable perimeter_limit 0.25       ;# um

    # Twin nets, one on each side of the pair, move together, so a twin pair
    # counts as one net: both members' coupling to hold_p against both to hold_n.
    variable twins {{src_p src_n} {drain_p drain_n} {tee_p tee_n}}

    # Resist classes of sky130A's extraction, in the order of its tech file;
    # 4 to 11 are diffusion
    variable classes 24
    variable diffusions {4 ndiff 5 pdiff 6 mvndiff 7 mvpdiff 8 ndiffres 9 pdiffres 10 mvndiffres 11 mvpdiffres}
}

# EXTRACTION
# Nets of one flat .ext text: each node's substrate capacitance and its area
# and perimeter in every resist class, and the coupling between every two
# nets, all in aF and um. A line that cannot be read fails the whole file.
proc symmetry::parse {text {source extraction}} {
    variable classes
    set cscale ""
    set length ""
    set nodes [dict create]
    set names [dict create]
    set equivs {}
    set couplings {}
    set substrate ""
    foreach record [magic_ext::records $text $source symmetry] {
        lassign $record number line
        set where "symmetry: $source line $number"
        set keyword [lindex $line 0]
        switch -- $keyword {
            scale {
                lassign [lrange $line 1 3] - cscale length
                if {![string is double -strict $cscale] || ![string is double -strict $length] || $length <= 0} {
                    error "$where has no capacitance or length scale: $line"
                }
                # lscale is in 1e-8 um, so sky130A's 500000 is its 5 nm grid
                set length [expr {$length * 1e-8}]
            }
            resistclasses {
                if {[llength $line] - 1 != $classes} {
                    error "$where has [expr {[llength $line] - 1}] resist classes, not the $classes of sky130A"
                }
            }
            node - substrate {
                if {$length eq ""} {
                    error "symmetry: $source has a node before its scale line (line $number)"
                }
                if {[llength $line] != 7 + 2 * $classes} {
                    error "$where does not hold $classes areas and perimeters: $line"
                }
                lassign $line - name - capacitance
                set figures [lrange $line 7 end]
                foreach value [concat [list $capacitance] $figures] {
                    if {![string is double -strict $value]} {
                        error "$where has a figure that is not a number: $line"
                    }
                }
                set areas {}
                set perimeters {}
                foreach {area perimeter} $figures {
                    lappend areas [expr {$area * $length * $length}]
                    lappend perimeters [expr {$perimeter * $length}]
                }
                dict set nodes $name [dict create capacitance [expr {$capacitance * $cscale}] \
                    areas $areas perimeters $perimeters]
                dict set names $name $name
                if {$keyword eq "substrate"} {
                    set substrate $name
                }
            }
            equiv {
                if {[llength $line] != 3} {
                    error "$where cannot be read: $line"
                }
                lappend equivs [lrange $line 1 2]
            }
            cap {
                if {$cscale eq ""} {
                    error "symmetry: $source has a capacitance before its scale line (line $number)"
                }
                if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
                    error "$where has a capacitance that cannot be read: $line"
                }
                lappend couplings [list [lindex $line 1] [lindex $line 2] [expr {[lindex $line 3] * $cscale}]]
            }
        }
    }
    if {$length eq ""} {
        error "symmetry: $source has no scale line"
    }

    set names [magic_ext::alias $names $equivs]

    # coupling summed over each unordered pair of nets
    set coupling [dict create]
    foreach entry $couplings {
        lassign $entry first second value
        foreach net {first second} {
            if {![dict exists $names [set $net]]} {
                error "symmetry: $source couples a net without a node line: [set $net]"
            }
            set $net [dict get $names [set $net]]
        }
        set sum [expr {[lookup $coupling $first $second] + $value}]
        dict set coupling $first $second $sum
        dict set coupling $second $first $sum
    }
    return [dict create nodes $nodes names $names coupling $coupling substrate $substrate]
}

proc symmetry::lookup {coupling first second} {
    if {[dict exists $coupling $first $second]} {
        return [dict get $coupling $first $second]
    }
    return 0.0
}

# The extracted net that a name means
proc symmetry::resolve {names name} {
    if {[catch {magic_ext::resolve $names $name} net]} {
        error "symmetry: $net"
    }
    return $net
}

# MEASUREMENT
# Coupling of every net that touches the pair to each of its nodes, twin
# pairs as one net and the reference (substrate) apart, and the area and
# perimeter of each diffusion class on each node.
proc symmetry::measure {extraction {twins default}} {
    variable pair
    variable diffusions
    if {$twins eq "default"} {
        set twins $symmetry::twins
    }
    set names [dict get $extraction names]
    set coupling [dict get $extraction coupling]
    lassign [lmap name $pair {resolve $names $name}] hold_p hold_n
    set reference [dict get $extraction substrate]

    # each net once, a twin pair under one entry
    set entries [dict create]
    set taken {}
    foreach twin $twins {
        set members [lmap name $twin {resolve $names $name}]
        dict set entries [join $twin +] $members
        lappend taken {*}$members
    }
    foreach node [list $hold_p $hold_n] {
        if {![dict exists $coupling $node]} {
            continue
        }
        foreach net [dict keys [dict get $coupling $node]] {
            if {$net in [list $hold_p $hold_n $reference] || $net in $taken} {
                continue
            }
            dict set entries $net [list $net]
        }
    }
    set nets {}
    foreach entry [lsort [dict keys $entries]] {
        set on_p 0.0
        set on_n 0.0
        foreach net [dict get $entries $entry] {
            set on_p [expr {$on_p + [lookup $coupling $net $hold_p]}]
            set on_n [expr {$on_n + [lookup $coupling $net $hold_n]}]
        }
        lappend nets [list $entry $on_p $on_n]
    }

    # substrate capacitance of a node line plus any coupling line to it
    set nodes [dict get $extraction nodes]
    set sides {}
    foreach node [list $hold_p $hold_n] {
        set value [dict get $nodes $node capacitance]
        if {$reference ne ""} {
            set value [expr {$value + [lookup $coupling $node $reference]}]
        }
        lappend sides $value
    }

    set junctions {}
    foreach {index kind} $diffusions {
        set figures {}
        foreach node [list $hold_p $hold_n] {
            lappend figures [lindex [dict get $nodes $node areas] $index] \
                [lindex [dict get $nodes $node perimeters] $index]
        }
        lassign $figures area_p perimeter_p area_n perimeter_n
        if {$area_p == 0 && $area_n == 0 && $perimeter_p == 0 && $perimeter_n == 0} {
            continue
        }
        lappend junctions [list $kind $area_p $area_n $perimeter_p $perimeter_n]
    }
    return [dict create nets $nets junctions $junctions \
        reference [concat [list $reference] $sides] \
        mutual [lookup $coupling $hold_p $hold_n]]
}

# CHECK
# The lines to print, the verdict, and the largest difference of each kind.
proc symmetry::check {text {source extraction} {twins default}} {
    variable coupling_limit
    variable area_limit
    variable perimeter_limit
    set figures [measure [parse $text $source] $twins]
    set lines {}
    set failures {}

    set worst {"" 0.0}
    foreach entry [dict get $figures nets] {
        lassign $entry net on_p on_n
        set difference [expr {$on_p - $on_n}]
        lappend lines [format "coupling %s: hold_p %.2f aF, hold_n %.2f aF, difference %+.2f aF" \
            $net $on_p $on_n $difference]
        if {[lindex $worst 0] eq "" || abs($difference) > abs([lindex $worst 1])} {
            set worst [list $net $difference]
        }
    }
    lassign [dict get $figures reference] reference on_p on_n
    lappend lines [format "coupling %s: hold_p %.3f fF, hold_n %.3f fF, the reference, which only adds to C_H" \
        [expr {$reference eq "" ? "substrate" : $reference}] [expr {$on_p / 1000.0}] [expr {$on_n / 1000.0}]]
    lappend lines [format "coupling hold_p to hold_n: %.2f aF, common to both" [dict get $figures mutual]]

    set worst_area {"" 0.0}
    set worst_perimeter {"" 0.0}
    foreach entry [dict get $figures junctions] {
        lassign $entry kind area_p area_n perimeter_p perimeter_n
        set area [expr {$area_p - $area_n}]
        set perimeter [expr {$perimeter_p - $perimeter_n}]
        lappend lines [format "junction %s: area hold_p %.4f um2, hold_n %.4f um2, difference %+.4f um2; perimeter %.3f um, %.3f um, difference %+.3f um" \
            $kind $area_p $area_n $area $perimeter_p $perimeter_n $perimeter]
        if {[lindex $worst_area 0] eq "" || abs($area) > abs([lindex $worst_area 1])} {
            set worst_area [list $kind $area]
        }
        if {[lindex $worst_perimeter 0] eq "" || abs($perimeter) > abs([lindex $worst_perimeter 1])} {
            set worst_perimeter [list $kind $perimeter]
        }
    }
    # the T-switches put junctions on both nodes, so none means they are missing
    if {![llength [dict get $figures junctions]]} {
        lappend lines "junction: none on either node, FAILED"
        lappend failures "no junction on the pair"
    }

    # SUMMARY
    lassign $worst net difference
    set verdict [expr {abs($difference) <= $coupling_limit ? "met" : "FAILED"}]
    lappend lines [format "largest coupling difference: %.2f aF (%s), at most %.0f aF, %s" \
        [expr {abs($difference)}] [expr {$net eq "" ? "none" : $net}] $coupling_limit $verdict]
    if {$verdict ne "met"} {
        lappend failures "coupling of $net"
    }
    foreach {name value limit unit} [list area $worst_area $area_limit um2 perimeter $worst_perimeter $perimeter_limit um] {
        lassign $value kind difference
        set verdict [expr {abs($difference) <= $limit ? "met" : "FAILED"}]
        lappend lines [format "largest junction %s difference: %.4f %s (%s), at most %.2f %s, %s" \
            $name [expr {abs($difference)}] $unit [expr {$kind eq "" ? "none" : $kind}] $limit $unit $verdict]
        if {$verdict ne "met"} {
            lappend failures "junction $name of $kind"
        }
    }
    return [dict create lines $lines failures $failures worst $worst \
        worst_area $worst_area worst_perimeter $worst_perimeter]
}

proc symmetry::check_file {path {twins default}} {
    return [check [text::slurp $path symmetry] $path $twins]
}
