# usage: tclsh scripts/typical.tcl RANGE IIN, with RANGE fast or slow
lassign $argv range current
if {$range ni {fast slow} || ![regexp {^[0-9.]+[unp]?$} $current]} {
    puts stderr "usage: typical.tcl fast|slow CURRENT (for example 1u)"
    exit 2
}
set slow [expr {$range eq "slow"}]
set out [file join build typical $range]

if {[catch {exec signoff sim signoff/aucspikecell.toml typical --corner typical \
        --at range=$slow --at iin=$current --out $out 2>@1} log]} {
    puts stderr $log
    exit 1
}

set line [lindex [split $log "\n"] 0]

# the run keeps the core's netlist under a name that says whether it was extracted
if {[file exists [file join $out netlists core.schematic.spice]]} {
    set source schematic
} elseif {[file exists [file join $out netlists core.spice]]} {
    set source extracted
} else {
    puts stderr "typical: the run kept no netlist of the core"
    exit 1
}

set figures [dict create]
foreach {- name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} $line] {
    dict set figures $name $value
}
set rows {
    rate_mhz {spike rate} MHz
    gate_peak_v {peak gate voltage} V
    supply_ua {supply current} uA
    first_spike_us {wake-up time} us
}
puts "$range range, $current input, typical corner"
set missing 0
foreach {name label unit} $rows {
    if {![dict exists $figures $name]} {
        puts [format "  %-18s not measured (%s)" $label $source]
        set missing 1
        continue
    }
    puts [format "  %-18s %8.4g %-3s (%s)" $label [dict get $figures $name] $unit $source]
}
exit $missing
