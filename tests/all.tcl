# Runs every tcltest file in this folder; exits non-zero on any failure
package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1

# the counts are cumulative, so the last call holds the totals
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
