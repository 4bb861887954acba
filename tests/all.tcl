package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 {*}$argv

# in one process the counts add up over the files, so the last call holds the sum
set total {0 0 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}
runAllTests

lassign $total passed failed skipped
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
