package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plot.tcl]
set cases [file join $root tests cases]

test rates-known {a known table gives known rates in both ranges} -body {
    set rates [plot::rates [file join $cases rate_table.svh]]
    set result {}
    foreach range {fast slow} {
        foreach point [dict get $rates $range] {
            lappend result [format "%.3g %.3g" {*}$point]
        }
    }
    set result
} -result {{0.1 1} {0.2 2} {0.5 4} {1 8} {2 10} {0.1 0.1} {0.2 0.2} {0.5 0.4} {1 0.8} {2 1}}

test ticks-measured {measured currents get round ticks at 1, 2 and 5 of each decade} -body {
    plot::ticks [expr {0.8 * 1.0008e-7 * 1e6}] [expr {1.25 * 2.0005e-6 * 1e6}]
} -result {0.1 0.2 0.5 1 2}

test rates-missing-file {a missing table fails} -body {
    plot::rates [file join $cases no_such_table.svh]
} -returnCodes error -match glob -result {plot: no table *no_such_table.svh}

test rates-garbled {a garbled number fails with its line} -body {
    plot::rates [file join $cases rate_garbled.svh]
} -returnCodes error -match glob -result {*line 12 is not a localparam: localparam real FAST_NS_3 = 12x5.0000;}

test rates-unterminated {a localparam without its semicolon fails} -body {
    plot::rates [file join $cases rate_unterminated.svh]
} -returnCodes error -match glob -result {*line 18 is not a localparam*}

test rates-missing-period {a current without its slow period fails} -body {
    plot::rates [file join $cases rate_missing.svh]
} -returnCodes error -match glob -result {*has CURRENT_2 but no SLOW_NS_2}

test main-missing-table {the script exits non-zero on a missing table and writes no plot} -body {
    set output [file join [temporaryDirectory] missing.png]
    set code [catch {exec [info nameofexecutable] [file join $root scripts plot.tcl] rate $output \
        typical [file join $cases rate_table.svh] slow [file join $cases no_such_table.svh]} message]
    list $code [string match {*plot: no table*no_such_table.svh*} $message] [file exists $output]
} -result {1 1 0}

test corners-legend {the corner legends come from the limits} -body {
    set legends [plot::corners [file join $root signoff aucspikecell.limits.toml]]
    list [dict keys $legends] [dict get $legends slow]
} -result [list {typical slow fast} "slow (ss, 1.62 V, 0 \u00b0C)"]

test signals-known {pairs of time and value become rows} -body {
    plot::read_signals [file join $cases signals.data] 4
} -result {{0.000000e+00 0.000000e+00 0.000000e+00 2.000000e-01 0.000000e+00} {1.000000e-07 1.800000e+00 1.790000e+00 4.000000e-01 0.000000e+00} {2.000000e-07 1.800000e+00 1.800000e+00 1.100000e+00 1.800000e+00}}

test signals-short {a short row fails} -body {
    plot::read_signals [file join $cases signals_short.data] 4
} -returnCodes error -match glob -result {*line 2 has 6 values, not 8}

cleanupTests
