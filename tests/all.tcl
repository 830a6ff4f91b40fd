package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -tmpdir [file join [pwd] build tests]
file mkdir [configure -tmpdir]

# runAllTests returns nothing useful, so keep the totals it last reported
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
set passed 0
set failed 0
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
