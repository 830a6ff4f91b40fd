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
# the model from the typical corner's table
set table [file join build model typical]
set binary [file join build typical $range model_tb.vvp]
set scale [dict get {u 1e-6 n 1e-9 p 1e-12 {} 1} [string trimleft $current 0123456789.]]
set amperes [expr {[string trimright $current unp] * $scale}]
set modelled [dict create]
if {[catch {
    exec iverilog -g2012 -I $table -o $binary rtl/aucspikecell_model.sv benches/model_tb.sv 2>@1
    exec vvp -n $binary +current=$amperes +slow=$slow
} output]} {
    puts stderr $output
    exit 1
}
if {[regexp -line {^period_ns = (\S+)$} $output -> period] && [regexp -line {^first_ns = (\S+)$} $output -> first]} {
    dict set modelled rate_mhz [expr {1e3 / $period}]
    dict set modelled first_spike_us [expr {$first * 1e-3}]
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
    } else {
        puts [format "  %-18s %8.4g %-3s (%s)" $label [dict get $figures $name] $unit $source]
    }
    if {$name in {rate_mhz first_spike_us}} {
        if {![dict exists $modelled $name]} {
            puts [format "  %-18s not measured (model)" $label]
            set missing 1
        } else {
            puts [format "  %-18s %8.4g %-3s (model)" $label [dict get $modelled $name] $unit]
        }
    }
}
exit $missing
