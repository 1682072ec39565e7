# Variants of the readout netlist for the error-budget benches
# usage: tclsh scripts/variant_netlist.tcl split|masked OUTPUT

lassign $argv mode output
if {$mode ni {split masked} || $output eq "" || [llength $argv] != 2} {
    puts stderr "usage: variant_netlist.tcl split|masked OUTPUT"
    exit 2
}
set source netlist/heron_readout.spice
set top heron_readout

proc fail {message} {
    puts stderr "variant_netlist: $message"
    exit 1
}

# READING
# Lines of a netlist with continuations joined
proc read_lines {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Every subcircuit of a netlist and of the files it includes, as a dict of
# cell and {ports body}
proc read_levels {path {levels {}}} {
    set inside ""
    foreach line [read_lines $path] {
        if {$inside eq "" && [regexp -nocase {^\.include\s+(\S+)} $line -> included]} {
            set levels [read_levels [string trim $included {"'}] $levels]
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> cell ports]} {
            set inside [string tolower $cell]
            set body {}
        } elseif {$inside ne "" && [regexp -nocase {^\.ends} $line]} {
            dict set levels $inside [list $ports $body]
            set inside ""
        } elseif {$inside ne ""} {
            lappend body $line
        }
    }
    if {$inside ne ""} {
        fail "$inside in $path has no .ends"
    }
    return $levels
}

# An instance line as {name nodes cell parameters}, or {} for any other line
proc instance {line} {
    if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} {
        return {}
    }
    set words [regexp -all -inline {\S+} $rest]
    set first [lsearch -regexp $words =]
    if {$first < 0} {
        set first [llength $words]
    }
    if {$first < 2} {
        fail "cannot read instance x$name: $line"
    }
    return [list [string tolower $name] [lrange $words 0 $first-2] [string tolower [lindex $words $first-1]] \
        [lrange $words $first end]]
}

# VARIANT OF ONE LEVEL
# Blocks are the instances of cells that the netlists do not define, so a
# drawn core stays one block and is simulated as the psrr bench simulates it.
# A block on vdd takes it from a port vdd_<block>, which every level above
# passes up to a 0 V source of its own in the top cell. Returns the level's
# blocks and its blocks on vdd.
proc level_variant {cell} {
    global levels mode wrappers text
    lassign [dict get $levels $cell] ports body
    set lines {}
    set blocks {}
    set supplied {}
    foreach line $body {
        set item [instance $line]
        if {![llength $item]} {
            if {[regexp -nocase {^[a-wyz]} $line] && "vdd" in [lrange [regexp -all -inline {\S+} [string tolower $line]] 1 end]} {
                fail "$cell holds a device on vdd outside any block: $line"
            }
            lappend lines $line
            continue
        }
        lassign $item name nodes child parameters
        if {[dict exists $levels $child]} {
            lassign [level_variant $child] child_blocks child_supplied
            set index [lsearch -exact [lindex [dict get $levels $child] 0] vdd]
            if {[llength $child_supplied] && ($index < 0 || [lindex $nodes $index] ne "vdd")} {
                fail "x$name in $cell does not take its vdd from vdd"
            }
            set extra [lmap block $child_supplied {string cat vdd_ $block}]
            set switches [lmap block $child_blocks {string cat mm_ $block = "{mm_$block}"}]
            lappend lines [join [list x$name {*}$nodes {*}$extra ${child}_$mode \
                {*}[expr {$mode eq "masked" ? $switches : {}}] {*}$parameters]]
            lappend blocks {*}$child_blocks
            lappend supplied {*}$child_supplied
            continue
        }

        lappend blocks $name
        if {"vdd" in $nodes} {
            set nodes [lmap node $nodes {expr {$node eq "vdd" ? "vdd_$name" : $node}}]
            lappend supplied $name
        }
        if {$mode eq "split"} {
            lappend lines [join [list x$name {*}$nodes $child {*}$parameters]]
            continue
        }

        # one wrapper for each cell, and for each block whose instance
        # carries parameters of its own (a kit device)
        set wrapper [expr {[llength $parameters] ? "${child}_${name}_masked" : "${child}_masked"}]
        if {![dict exists $wrappers $wrapper]} {
            set pins {}
            for {set index 1} {$index <= [llength $nodes]} {incr index} {
                lappend pins pin$index
            }
            dict set wrappers $wrapper [list ".subckt $wrapper $pins mc_mm_switch=0" \
                [join [list xblock {*}$pins $child {*}$parameters]] ".ends $wrapper"]
        }
        lappend lines "x$name $nodes $wrapper mc_mm_switch=\{mm_$name\}"
    }

    if {$cell eq $::top} {
        set sources [lmap block $supplied {string cat vsupply_ $block " vdd_" $block " vdd dc 0 ac 0"}]
        set lines [list {*}$sources {*}$lines]
        set header [list .subckt ${cell}_$mode {*}$ports]
    } else {
        set header [list .subckt ${cell}_$mode {*}$ports {*}[lmap block $supplied {string cat vdd_ $block}]]
    }
    if {$mode eq "masked"} {
        lappend header {*}[lmap block $blocks {string cat mm_ $block =0}]
    }
    lappend text [join $header] {*}$lines ".ends ${cell}_$mode"
    return [list $blocks $supplied]
}

# TOP CELL
set levels [read_levels $source]
if {![dict exists $levels $top]} {
    fail "no subcircuit $top in $source"
}
set wrappers [dict create]
set text {}
lassign [level_variant $top] blocks supplied
if {![llength $blocks]} {
    fail "no blocks in $top of $source"
}
if {[llength [lsort -unique $blocks]] != [llength $blocks]} {
    fail "two blocks share a name: [lsort $blocks]"
}

set header [list "* Generated by scripts/variant_netlist.tcl $mode from $source; do not edit"]
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join [list {*}$header {*}[concat {*}[dict values $wrappers]] {*}$text] \n]
close $channel
