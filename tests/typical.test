package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts typical.tcl]

test corners-included {the corners come from the included limits} -body {
    typical::corners [file join $root signoff aucspikecell.toml]
} -result {typical slow fast}

test corners-missing {a missing configuration fails} -body {
    typical::corners [file join $root signoff none.toml]
} -returnCodes error -match glob -result {*no configuration*}

test amperes-units {currents with and without a unit} -body {
    lmap text {1u 50n .5u 0 2.5u} {format %.3g [typical::amperes $text]}
} -result {1e-06 5e-08 5e-07 0 2.5e-06}

test amperes-garbled {a garbled current fails} -body {
    typical::amperes 1.2.3u
} -returnCodes error -match glob -result {*bad current 1.2.3u*}

test arguments-known {a corner, a current and two ranges} -body {
    lassign [typical::arguments {slow 50n fast slow}] corner amperes ranges
    list $corner [format %.3g $amperes] $ranges
} -result {slow 5e-08 {fast slow}}

test arguments-corner {an unknown corner is refused with the list of corners} -body {
    typical::arguments {nokit 1u fast}
} -returnCodes error -result {typical: no corner nokit, the corners are typical, slow and fast}

test arguments-range {an unknown range is refused} -body {
    typical::arguments {typical 1u medium}
} -returnCodes error -match glob -result {*bad range medium*}

test arguments-short {a missing range is refused} -body {
    typical::arguments {typical 1u}
} -returnCodes error -match glob -result {*at least one range*}

test main-usage {a usage error exits 2 and runs nothing} -body {
    typical::main {--check typical 1u- fast}
} -result 2 -errorOutput {*usage: typical.tcl*} -match glob

test main-check {a valid check exits 0 and runs nothing} -body {
    typical::main {--check fast 0 slow}
} -result 0

cleanupTests
