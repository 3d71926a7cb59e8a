#!/usr/bin/env tclsh
# Runs every tcltest file under tests/ and ends with one summary line.

package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 passed passed failed failed
    set passed $numTests(Passed)
    set failed $numTests(Failed)
}
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
