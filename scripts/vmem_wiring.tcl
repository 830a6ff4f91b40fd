namespace eval wiring {}

# a SPICE value with an optional scale suffix, in farads
proc wiring::farads {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnua])f?$} $text -> number suffix] && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "wiring: unreadable capacitance $text"
}

# sum of the capacitors that touch net inside one subcircuit
proc wiring::total {path cell net} {
    if {![file readable $path]} {
        error "wiring: no netlist $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set inside 0
    set found 0
    set total 0.0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            set found [expr {$found || $inside}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match c* $first]} {
            if {[llength $words] < 4} {
                error "wiring: short capacitor line '$line'"
            }
            if {$net in [lrange $words 1 2]} {
                set total [expr {$total + [farads [lindex $words 3]]}]
            }
        }
    }
    if {!$found} {
        error "wiring: no subcircuit $cell in $path"
    }
    if {!($total > 0)} {
        error "wiring: no capacitor touches $net in $cell, so the netlist is not an extraction"
    }
    return $total
}

# the nets that switch in every pulse, as the core's extraction names them
set wiring::switched {
    fire clear vout xcellbody_vclamp xbank_fire_bar
    xschmitt_trip xschmitt_set xschmitt_set_bar xschmitt_held xschmitt_pulse xschmitt_pulse_bar xschmitt_idle
    xschmitt_late xschmitt_late_bar xschmitt_expired
}

# wiring on each net summed, so a capacitor between two of them counts once for each
proc wiring::switched_total {path cell nets} {
    set total 0.0
    foreach net $nets {
        set total [expr {$total + [total $path $cell $net]}]
    }
    return $total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_NETLIST)]} {
        puts stderr "wiring: SIGNOFF_NETLIST is unset, so run this under signoff"
        exit 2
    }
    if {[catch {wiring::total $::env(SIGNOFF_NETLIST) core vmem} vmem]} {
        puts stderr $vmem
        exit 1
    }
    if {[catch {wiring::switched_total $::env(SIGNOFF_NETLIST) core $wiring::switched} switched]} {
        puts stderr $switched
        exit 1
    }
    puts [format "vmem_ff = %.4g" [expr {$vmem * 1e15}]]
    puts [format "switched_ff = %.4g" [expr {$switched * 1e15}]]
}
