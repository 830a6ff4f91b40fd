package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts vmem_wiring.tcl]
set cases [file join $root tests cases]

test farads-forms {plain, exponent and suffixed values} -body {
    lmap value {2e-15 2f 0.5p 3fF} {format %.3g [wiring::farads $value]}
} -result {2e-15 2e-15 5e-13 3e-15}

test farads-garbled {an unreadable value fails} -body {
    wiring::farads 2x
} -returnCodes error -match glob -result {*unreadable*}

test total-known {only the core's capacitors on vmem count} -body {
    format %.4g [expr {[wiring::total [file join $cases wiring.spice] core vmem] * 1e15}]
} -result 2.45

test total-schematic {a netlist with no capacitor on vmem fails} -body {
    wiring::total [file join $cases wiring_schematic.spice] core vmem
} -returnCodes error -match glob -result {*not an extraction*}

test total-missing {a missing netlist fails} -body {
    wiring::total [file join $cases no_such.spice] core vmem
} -returnCodes error -match glob -result {*no netlist*}

test total-no-cell {a netlist without the cell fails} -body {
    wiring::total [file join $cases wiring.spice] nocell vmem
} -returnCodes error -match glob -result {*no subcircuit nocell*}

test switched-known {each net's capacitors are summed, a shared one once for each net} -body {
    format %.4g [expr {[wiring::switched_total [file join $cases wiring.spice] core {fire vdd}] * 1e15}]
} -result 10.35

test switched-missing-net {a listed net with no capacitor fails} -body {
    wiring::switched_total [file join $cases wiring.spice] core {fire clear}
} -returnCodes error -match glob -result {*no capacitor touches clear*}

cleanupTests
