# Whole-file reads shared by the measurements
package require Tcl 8.6

namespace eval text {}

# The text of a file; a missing or unreadable file is an error named after
# the measurement that asked for it.
proc text::slurp {path owner} {
    if {![file readable $path]} {
        error "$owner: cannot read $path"
    }
    set channel [open $path r]
    set content [read $channel]
    close $channel
    return $content
}
