namespace eval enable_sweep {
    variable names {1 "en falls across fire's fall" 2 "en rises across fire's fall" 3 "en falls across fire's rise"}
    variable supply 1.8
}

# the step lines of the deck, one dict a step
proc enable_sweep::parse {text} {
    set steps {}
    foreach line [split $text "\n"] {
        set pattern {^sweep (\d+) offset_ps (\S+) gate_end (\S+) awake_end (\S+) gate_transit_ps (\S+) awake_transit_ps (\S+)}
        append pattern { gate_peak (\S+) awake_dip (\S+)\s*$}
        if {[regexp $pattern $line -> sweep offset gate awake gate_transit awake_transit gate_peak awake_dip]} {
            lappend steps [dict create sweep $sweep offset $offset gate $gate awake $awake \
                gate_transit $gate_transit awake_transit $awake_transit gate_peak $gate_peak awake_dip $awake_dip]
        }
    }
    return $steps
}

# a node ends at a rail when it is within a tenth of the supply of vss or vdd
proc enable_sweep::at_rail {value supply} {
    return [expr {$value < 0.1 * $supply || $value > 0.9 * $supply}]
}

proc enable_sweep::figures {steps supply} {
    set off_rail 0
    set gate_transit 0
    set awake_transit 0
    foreach step $steps {
        if {![at_rail [dict get $step gate] $supply] || ![at_rail [dict get $step awake] $supply]} {
            incr off_rail
        }
        set gate_transit [expr {max($gate_transit, [dict get $step gate_transit])}]
        set awake_transit [expr {max($awake_transit, [dict get $step awake_transit])}]
    }
    return [dict create steps [llength $steps] off_rail $off_rail \
        longest_gate_transit_ps $gate_transit longest_awake_transit_ps $awake_transit]
}

proc enable_sweep::table {steps supply} {
    variable names
    set lines {}
    set sweep ""
    foreach step $steps {
        if {[dict get $step sweep] ne $sweep} {
            set sweep [dict get $step sweep]
            lappend lines "" [dict get $names $sweep] \
                [format "%10s %8s %8s %16s %17s %11s %10s" offset_ps gate_v awake_v gate_transit_ps awake_transit_ps \
                    gate_peak_v awake_dip_v]
        }
        lappend lines [format "%10.0f %8.3f %8.3f %16.0f %17.0f %11.3f %10.3f" [dict get $step offset] \
            [dict get $step gate] [dict get $step awake] [dict get $step gate_transit] [dict get $step awake_transit] \
            [dict get $step gate_peak] [dict get $step awake_dip]]
    }
    return [join $lines "\n"]
}

proc enable_sweep::main {} {
    variable supply
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work [file join $root build enable_sweep]
    file mkdir $work

    # the deck reads the kit's library through this link, since ngspice expands no variables in .lib
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    file delete [file join $work combined]
    file link -symbolic [file join $work combined] [file join $pdk sky130A libs.tech combined]

    set log [file join $work ngspice.log]
    cd $root
    if {[catch {exec ngspice -b benches/enable_sweep.sp >& $log}]} {
        puts stderr "enable_sweep: ngspice failed, see $log"
    }
    set channel [open $log]
    set steps [parse [read $channel]]
    close $channel
    if {[llength $steps] != 123} {
        puts stderr "enable_sweep: [llength $steps] of 123 steps in $log"
        puts "off_rail = 9999"
        return 1
    }

    puts [table $steps $supply]
    puts ""
    dict for {name value} [figures $steps $supply] {
        puts [format "%s = %g" $name $value]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [enable_sweep::main]
}
