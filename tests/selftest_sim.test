package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts selftest_sim.tcl]
set cases [file join $root tests cases]

test bench-good {a bench log with no failed check} -body {
    selftest_sim::failures [file join $cases selftest_good.log]
} -result 0

test bench-failures {the failed checks of a bench log} -body {
    selftest_sim::failures [file join $cases selftest_failures.log]
} -result 3

test bench-missing {a missing bench log fails} -body {
    selftest_sim::failures [file join $cases none.log]
} -returnCodes error -match glob -result {*no log*}

test bench-cut {a summary line cut short fails} -body {
    selftest_sim::failures [file join $cases selftest_cut.log]
} -returnCodes error -match glob -result {*0 summary lines*}

test bench-timed-out {a bench that timed out has no summary and fails} -body {
    selftest_sim::failures [file join $cases selftest_timed_out.log]
} -returnCodes error -match glob -result {*0 summary lines*}

test bench-miscount {FAIL lines that disagree with the summary fail} -body {
    selftest_sim::failures [file join $cases selftest_miscount.log]
} -returnCodes error -match glob -result {*lists 2 failed checks against a total of 0}

test reset-good {a reset log with every output known} -body {
    selftest_sim::unknown_outputs [file join $cases reset_good.log]
} -result 0

test reset-unknown {unknown outputs are counted one for each output} -body {
    selftest_sim::unknown_outputs [file join $cases reset_unknown.log]
} -result 4

test reset-missing {a missing reset log fails} -body {
    selftest_sim::unknown_outputs [file join $cases none.log]
} -returnCodes error -match glob -result {*no log*}

test reset-garbled {a total that is no number fails} -body {
    selftest_sim::unknown_outputs [file join $cases reset_garbled.log]
} -returnCodes error -match glob -result {*0 summary lines*}

test main-no-benches {a run that cannot compile prints no figure} -setup {
    set saved $selftest_sim::root
    set selftest_sim::root [makeDirectory empty_root]
} -body {
    selftest_sim::main [list [makeDirectory selftest_run]]
} -cleanup {
    set selftest_sim::root $saved
    removeDirectory empty_root
    removeDirectory selftest_run
} -output {} -errorOutput {*failed*} -match glob -result 1
