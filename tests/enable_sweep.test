package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts enable_sweep.tcl]

set log {Circuit: enable sweep of the header, en edges across the edges of fire
gate_end            =  1.800000e+00
sweep 1 offset_ps -202.1 gate_end 1.8 awake_end 8.42E-09 gate_transit_ps 540 awake_transit_ps 97.5 gate_peak 1.81 awake_dip -0.01
sweep 2 offset_ps 18.3 gate_end 1.37801E-05 awake_end 1.8 gate_transit_ps 0 awake_transit_ps 0 gate_peak 0.02 awake_dip 1.79
sweep 3 offset_ps 35 gate_end 0.9 awake_end 0 gate_transit_ps 2600 awake_transit_ps 98 gate_peak 1.8 awake_dip 0
}

test parse {only the step lines are read, with their values} -body {
    set steps [enable_sweep::parse $log]
    list [llength $steps] [dict get [lindex $steps 1] sweep] [dict get [lindex $steps 1] offset] \
        [dict get [lindex $steps 0] awake_dip]
} -result {3 2 18.3 -0.01}

test figures {a switch gate left between the rails counts, and the longest transits are kept} -body {
    enable_sweep::figures [enable_sweep::parse $log] 1.8
} -result {steps 3 off_rail 1 longest_gate_transit_ps 2600 longest_awake_transit_ps 98}

test at-rail {a tenth of the supply from either rail is at the rail} -body {
    list [enable_sweep::at_rail 0.17 1.8] [enable_sweep::at_rail 1.63 1.8] [enable_sweep::at_rail 0.9 1.8]
} -result {1 1 0}

cleanupTests
