package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]

namespace eval magic_ext {
    variable keywords {timestamp version tech style scale resistclasses parameters port
        node substrate equiv cap device merge killnode attr distance resist abstract}
}

# FLAT EXTRACTION
# One core of a GDS flattened and extracted in Magic into FOLDER, with the
# extract options given as Magic commands. Magic carries on past a script
# error and exits 0, so the run writes a marker after the extraction and the
# .ext must come back.
proc magic_ext::extract {core gds folder options} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} {
        error "cannot read $rc"
    }
    file mkdir $folder
    set ext [file join $folder ${core}_flat.ext]
    set log [file join $folder magic.log]
    file delete -force $ext $log
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [string map [list @FOLDER@ [list $folder] @GDS@ [list $gds] @CORE@ [list $core] \
        @OPTIONS@ $options] {
        cd @FOLDER@
        gds read @GDS@
        if {"@CORE@" ni [cellname list allcells]} {
            puts "FLAT EXTRACTION: NO CELL"
            quit -noprompt
        }
        load @CORE@
        flatten @CORE@_flat
        load @CORE@_flat
        @OPTIONS@
        extract all
        puts "FLAT EXTRACTION: DONE"
        quit -noprompt
    }]
    close $channel

    set status [catch {exec timeout 600 magic -dnull -noconsole -rcfile $rc $script \
        < /dev/null > $log 2>@1} message]
    set output [text::slurp $log magic]
    if {[string match "*FLAT EXTRACTION: NO CELL*" $output]} {
        error "$gds holds no cell $core"
    }
    if {$status || ![string match "*FLAT EXTRACTION: DONE*" $output] || ![file exists $ext]} {
        set tail [join [lrange [split [string trim $output] \n] end-9 end] \n]
        error "Magic did not extract $core (see $log)\n$tail"
    }
    return $ext
}

# LINES OF A FLAT .EXT
# Each line that is not blank, as {number words}. A line that is no Tcl list,
# an unknown keyword or a subcell use fails, the message led by TAG.
proc magic_ext::records {text source tag} {
    variable keywords
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![string is list $line] || ![llength $line]} {
            error "$tag: $source line $number cannot be read: $line"
        }
        set keyword [lindex $line 0]
        if {$keyword ni $keywords} {
            if {$keyword eq "use"} {
                error "$tag: $source is not flat (line $number: $line)"
            }
            error "$tag: $source line $number has an unknown keyword: $line"
        }
        lappend records [list $number $line]
    }
    return $records
}

# NETS
# Aliases from equiv lines point at the name of the node line
proc magic_ext::alias {names equivs} {
    foreach pair $equivs {
        lassign $pair first second
        if {[dict exists $names $first]} {
            dict set names $second [dict get $names $first]
        } elseif {[dict exists $names $second]} {
            dict set names $first [dict get $names $second]
        }
    }
    return $names
}

# The extracted net that a name means: the name itself, or the one flattened
# label that ends in it
proc magic_ext::resolve {names name} {
    if {[dict exists $names $name]} {
        return [dict get $names $name]
    }
    set found {}
    dict for {alias net} $names {
        if {[string match *.$name $alias] || [string match */$name $alias]} {
            lappend found $net
        }
    }
    set found [lsort -unique $found]
    if {![llength $found]} {
        error "no net $name in the extraction"
    }
    if {[llength $found] > 1} {
        error "net $name is ambiguous ([join $found {, }])"
    }
    return [lindex $found 0]
}
