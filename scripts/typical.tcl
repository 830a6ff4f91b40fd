source [file join [file dirname [info script]] measure.tcl]

namespace eval typical {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/aucspikecell.toml
    variable lowest 0.1e-6
    variable highest 2e-6
    variable rows {
        rate_mhz {spike rate} MHz
        gate_peak_v {peak gate voltage} V
        supply_ua {supply current} uA
        energy_pj {energy per spike} pJ
        first_spike_us {wake-up time} us
    }
    variable zero_rows {
        spikes {spikes, none expected} {}
        gate_peak_v {peak gate voltage} V
        supply_ua {supply current} uA
    }
}

# corner names of a configuration and the files it includes, which are named from the project's root
proc typical::corners {path} {
    variable root
    if {![file readable $path]} {
        error "typical: no configuration $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend names {*}[corners [file join $root $included]]
        } elseif {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# amperes of a current such as 1u, 50n or 0, or an error
proc typical::amperes {text} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([unp]?)$} $text -> value unit]} {
        error "typical: bad current $text"
    }
    return [expr {[scan $value %g] * [dict get {u 1e-6 n 1e-9 p 1e-12 {} 1.0} $unit]}]
}

# the corner, the current in amperes and the ranges, or an error that is a usage error
proc typical::arguments {arguments} {
    variable root
    variable config
    if {[llength $arguments] < 3} {
        error "typical: give a corner, a current and at least one range"
    }
    set ranges [lassign $arguments corner current]
    set corners [corners [file join $root $config]]
    if {$corner ni $corners} {
        error "typical: no corner $corner, the corners are [join [lrange $corners 0 end-1] {, }] and [lindex $corners end]"
    }
    if {[catch {amperes $current} amperes]} {
        error "$amperes, give a current such as 1u, 50n or 0"
    }
    foreach range $ranges {
        if {$range ni {fast slow}} {
            error "typical: bad range $range, give fast or slow"
        }
    }
    return [list $corner $amperes $ranges]
}

# figures of the typical bench, the core's source and the window, from a fresh run folder
proc typical::simulate {corner current slow out} {
    variable config
    file delete -force $out

    # the sign-off command exits 1 when a row cannot be judged, as the energy with no input
    catch {exec signoff sim $config typical --corner $corner --at range=$slow --at iin=$current --out $out 2>@1} log
    if {![regexp {^typical [^:]*:\s*(.*)$} [lindex [split $log "\n"] 0] -> line]} {
        error "typical: the run printed no figures\n$log"
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} $line] {
        dict set figures $name $value
    }

    # the run keeps the core's netlist under a name that says whether it was extracted
    if {[file exists [file join $out netlists core.schematic.spice]]} {
        set source schematic
    } elseif {[file exists [file join $out netlists core.spice]]} {
        set source extracted
    } else {
        error "typical: the run kept no netlist of the core"
    }

    set logs [glob -nocomplain [file join $out spec typical * run.log]]
    if {[llength $logs] != 1} {
        error "typical: the run kept [llength $logs] logs, not one"
    }
    return [list $figures $source [measure::windows [lindex $logs 0]]]
}

# the model's figures from the corner's table, or a reason why there are none
proc typical::model {corner amperes slow window directory} {
    set table [file join build model $corner aucspikecell_table.svh]
    if {![file exists $table]} {
        return [list {} "no table at the $corner corner, make model CORNER=$corner writes $table"]
    }
    set binary [file join $directory model_tb.vvp]
    if {[catch {
        exec iverilog -g2012 -I [file dirname $table] -o $binary rtl/aucspikecell_model.sv benches/model_tb.sv 2>@1
    } message]} {
        error "typical: the model does not compile with $table\n$message"
    }
    set arguments [list +current=$amperes +slow=$slow]
    if {$amperes == 0} {
        lappend arguments +window=[expr {$window * 1e9}]
    }
    set output [exec vvp -n $binary {*}$arguments]

    set figures [dict create]
    if {[regexp -line {^spikes = (\d+)$} $output -> spikes]} {
        dict set figures spikes $spikes
    }
    if {[regexp -line {^period_ns = (\S+)$} $output -> period] && [regexp -line {^first_ns = (\S+)$} $output -> first]} {
        dict set figures rate_mhz [expr {1e3 / $period}]
        dict set figures first_spike_us [expr {$first * 1e-3}]
    }
    return [list $figures ""]
}

proc typical::report {corner current amperes range} {
    variable lowest
    variable highest
    variable rows
    variable zero_rows

    set slow [expr {$range eq "slow"}]
    set out [file join build typical $corner $range]
    lassign [simulate $corner $current $slow $out] figures source windows

    set note ""
    if {$amperes == 0} {
        lassign [measure::window $windows zero] from to
        set window [expr {$to - $from}]
        set title "$range range, no input, $corner corner, [format %.3g [expr {$window * 1e6}]] us after en"
        set table $zero_rows
        set modelled {spikes}
    } else {
        set window 0
        set title "$range range, $current input, $corner corner"
        set table $rows
        set modelled {rate_mhz first_spike_us}
        if {$amperes < $lowest || $amperes > $highest} {
            append title ", outside the specification's range of 0.1 to 2 uA"
            set note ", outside 0.1 to 2 uA"
        }
    }
    lassign [model $corner $amperes $slow $window $out] model_figures model_missing

    puts $title
    if {$model_missing ne ""} {
        puts [format "  %-22s %s" model $model_missing]
        set modelled {}
    }
    set missing 0
    foreach {name label unit} $table {
        if {![dict exists $figures $name]} {
            puts [format "  %-22s not measured (%s)" $label $source]
            set missing 1
        } else {
            puts [format "  %-22s %8.4g %-3s (%s%s)" $label [dict get $figures $name] $unit $source $note]
        }
        if {$name ni $modelled} {
            continue
        }
        if {![dict exists $model_figures $name]} {
            puts [format "  %-22s not measured (model)" $label]
            set missing 1
        } else {
            puts [format "  %-22s %8.4g %-3s (model%s)" $label [dict get $model_figures $name] $unit $note]
        }
    }
    return $missing
}

proc typical::main {arguments} {
    set check [expr {[lindex $arguments 0] eq "--check"}]
    if {$check} {
        set arguments [lrange $arguments 1 end]
    }
    if {[catch {arguments $arguments} parsed]} {
        puts stderr $parsed
        puts stderr "usage: typical.tcl \[--check\] CORNER CURRENT RANGE..., for example typical 1u fast slow"
        return 2
    }
    lassign $parsed corner amperes ranges
    if {$check} {
        return 0
    }

    set failed 0
    foreach range $ranges {
        if {[catch {report $corner [lindex $arguments 1] $amperes $range} missing]} {
            puts stderr $missing
            return 1
        }
        set failed [expr {$failed || $missing}]
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [typical::main $argv]
}
