package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# the summary of runAllTests, repeated as one plain closing line
set totals {}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed)]
}
runAllTests
lassign $totals passed failed
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
