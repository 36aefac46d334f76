package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# In one process the counts run on from file to file. They are kept at every cleanup, because
# runAllTests returns normally on failures.
set ::totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc ::tcltest::cleanupTestsHook {} {
    foreach key {Total Passed Skipped Failed} {
        if {$::tcltest::numTests($key) > [dict get $::totals $key]} {
            dict set ::totals $key $::tcltest::numTests($key)
        }
    }
}
runAllTests
puts "tcl tests: [dict get $::totals Passed] passed, [dict get $::totals Failed] failed"
if {[dict get $::totals Failed] > 0 || [dict get $::totals Total] == 0} {
    exit 1
}
