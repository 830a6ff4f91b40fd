package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
set cases [file join $root tests cases]

proc write_table {path columns} {
    set names [dict keys $columns]
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    set length [llength [dict get $columns time]]
    for {set i 0} {$i < $length} {incr i} {
        set row {}
        foreach name $names {
            lappend row [format %.9e [lindex [dict get $columns $name] $i]]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

# spikes of 10 ns on a 1.8 V swing, the first at start
proc spikes {period count start stop} {
    set times {0.0}
    set values {0.0}
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$start + $k * $period}]
        lappend times $rise [expr {$rise + 1e-9}] [expr {$rise + 10e-9}] [expr {$rise + 11e-9}]
        lappend values 0.0 1.8 1.8 0.0
    }
    lappend times $stop
    lappend values 0.0
    return [dict create time $times v(vdd) [lrepeat [llength $times] 1.8] v(spike) $values i(vpin) [lrepeat [llength $times] 1e-6]]
}

# periods of 20 fC over isyn and first spikes of 100 ns plus 100 ns uA over isyn, ten times longer in the slow range
proc linear_times {range amperes} {
    set scale [expr {$range eq "slow" ? 10.0 : 1.0}]
    return [list [expr {$scale * 20e-15 / $amperes}] [expr {$scale * (100e-9 + 1e-13 / $amperes)}]]
}

proc write_linear_table {directory} {
    set currents [dict create]
    set periods [dict create]
    set firsts [dict create]
    foreach current $model::currents {
        dict set currents $current [model::amperes $current]
        foreach range {fast slow} {
            lassign [linear_times $range [model::amperes $current]] period first
            dict set periods ${range}_$current $period
            dict set firsts ${range}_$current $first
        }
    }
    set channel [open [file join $directory aucspikecell_table.svh] w]
    puts -nonewline $channel [model::table_text typical 10e-9 $currents $periods $firsts]
    close $channel
}

test amperes-micro {a current in microamperes} -body {
    format %.3g [model::amperes 0.3u]
} -result 3e-07

test amperes-bare {a current with no unit fails} -body {
    model::amperes 1.4
} -returnCodes error -match glob -result {*bad current*}

test period-known {the period of a 200 ns train, with and without the first edge} -body {
    set directory [makeDirectory period_known]
    write_table [file join $directory fast_1u] [spikes 200e-9 4 700e-9 2e-6]
    set windows {fast_1u {600e-9 2e-6}}
    list [format %.4g [model::period $directory fast_1u $windows 0]] [format %.4g [model::period $directory fast_1u $windows 1]]
} -cleanup {
    removeDirectory period_known
} -result {2e-07 2e-07}

test period-short {a window with too few edges gives no period} -body {
    set directory [makeDirectory period_short]
    write_table [file join $directory slow_1u] [spikes 2e-6 2 700e-9 3e-6]
    set windows {slow_1u {600e-9 3e-6}}
    list [format %.3g [model::period $directory slow_1u $windows 0]] [model::period $directory slow_1u $windows 1]
} -cleanup {
    removeDirectory period_short
} -result {2e-06 0}

test period-garbled {a garbled data file fails} -body {
    set directory [makeDirectory period_garbled]
    file copy [file join $cases garbled.data] [file join $directory fast_1u]
    model::period $directory fast_1u {fast_1u {0 1e-6}} 0
} -cleanup {
    removeDirectory period_garbled
} -returnCodes error -match glob -result {*waveform*}

# a pin current rising 1 uA in each microsecond, whose mean over the edges at 900 and 1300 ns is 1.1 uA
test pin-current-known {the pin current is the mean over the cycles that give the period} -body {
    set directory [makeDirectory pin_known]
    set data [spikes 200e-9 4 700e-9 2e-6]
    dict set data i(vpin) [lmap time [dict get $data time] {expr {$time * 1.0}}]
    write_table [file join $directory fast_1u] $data
    format %.4g [model::pin_current $directory fast_1u {fast_1u {600e-9 2e-6}} 1]
} -cleanup {
    removeDirectory pin_known
} -result 1.1e-06

test pin-current-short {a window with too few edges gives no pin current} -body {
    set directory [makeDirectory pin_short]
    write_table [file join $directory slow_1u] [spikes 2e-6 2 700e-9 3e-6]
    model::pin_current $directory slow_1u {slow_1u {600e-9 3e-6}} 1
} -cleanup {
    removeDirectory pin_short
} -result 0

test pin-current-missing {a run without the pin current fails} -body {
    set directory [makeDirectory pin_missing]
    write_table [file join $directory fast_1u] [dict remove [spikes 200e-9 4 700e-9 2e-6] i(vpin)]
    model::pin_current $directory fast_1u {fast_1u {600e-9 2e-6}} 1
} -cleanup {
    removeDirectory pin_missing
} -returnCodes error -match glob -result {*no column i(vpin)*}

test table-current-mean {the table's current is the mean of both ranges' pin currents} -body {
    format %.5g [model::table_current {fast_1u {1e-7 1e-7 1.0004e-6} slow_1u {1e-6 1e-6 1.0002e-6}} 1u]
} -result 1.0003e-06

test table-current-apart {pin currents of the two ranges that differ by more than 0.2 percent fail} -body {
    model::table_current {fast_1u {1e-7 1e-7 1.003e-6} slow_1u {1e-6 1e-6 1.0e-6}} 1u
} -returnCodes error -match glob -result {*pin current at 1u*}

test first-known {the first spike is timed from the window's start to the middle of its edge} -body {
    set directory [makeDirectory first_known]
    write_table [file join $directory fast_1u] [spikes 200e-9 4 700e-9 2e-6]
    format %.4g [model::first_spike $directory fast_1u {fast_1u {100e-9 2e-6}}]
} -cleanup {
    removeDirectory first_known
} -result 6.005e-07

test first-missing {a window with no spike gives no first spike} -body {
    set directory [makeDirectory first_missing]
    write_table [file join $directory slow_1u] [spikes 2e-6 1 3e-6 4e-6]
    model::first_spike $directory slow_1u {slow_1u {100e-9 2e-6}}
} -cleanup {
    removeDirectory first_missing
} -result 0

test first-garbled {a garbled data file fails} -body {
    set directory [makeDirectory first_garbled]
    file copy [file join $cases garbled.data] [file join $directory fast_1u]
    model::first_spike $directory fast_1u {fast_1u {0 1e-6}}
} -cleanup {
    removeDirectory first_garbled
} -returnCodes error -match glob -result {*waveform*}

test first-no-window {a run the log does not name fails} -body {
    model::first_spike [temporaryDirectory] fast_2u {fast_1u {0 1e-6}}
} -returnCodes error -match glob -result {*no window fast_2u*}

test worst-both-orders {the worst error is found whichever pair comes first} -body {
    set a [model::worst_error {1.0e-6 1.02e-6 1.05e-6 1.0e-6}]
    set b [model::worst_error {1.05e-6 1.0e-6 1.0e-6 1.02e-6}]
    list [format %.3g $a] [format %.3g $b]
} -result {5 5}

test worst-sign {a model slower or faster than the transistors counts alike} -body {
    list [format %.3g [model::worst_error {1.0e-6 1.1e-6}]] [format %.3g [model::worst_error {1.1e-6 1.0e-6}]]
} -result {9.09 10}

test worst-empty-period {a zero period fails} -body {
    model::worst_error {1.0e-6 0}
} -returnCodes error -match glob -result {*gives no rate*}

test delay-known {a model first spike 3 percent late or early counts alike} -body {
    list [format %.3g [model::worst_delay_error {1.0e-6 1.03e-6 2.0e-7 2.0e-7}]] \
        [format %.3g [model::worst_delay_error {2.0e-7 2.0e-7 1.0e-6 0.97e-6}]]
} -result {3 3}

test delay-missing {a missing first spike fails} -body {
    model::worst_delay_error {1.0e-6 0}
} -returnCodes error -match glob -result {*is no delay*}

test compose-includes {a run deck roots relative includes and keeps the title first} -body {
    set directory [makeDirectory compose]
    set channel [open [file join $directory deck.sp] w]
    puts $channel "title line\n.include benches/fixture.spice\n.include /abs/cells.spice\n.end"
    close $channel
    model::compose deck.sp $directory /h/header.spice /n/cells.spice [file join $directory run.sp]
    set channel [open [file join $directory run.sp] r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 4] [lindex $lines 5]
} -cleanup {
    removeDirectory compose
} -match glob -result {{title line} {.include /h/header.spice} {.include /n/cells.spice} {.include */compose/benches/fixture.spice} {.include /abs/cells.spice}}

test table-order {the table puts each period under its range and current} -body {
    set periods [dict create]
    set k 1
    foreach range {fast slow} {
        foreach current $model::currents {
            dict set periods ${range}_$current [expr {$k * 1e-9}]
            incr k
        }
    }
    set firsts [dict map {name period} $periods {expr {10.0 * $period}}]
    set currents [dict create 0.1u 1.0008e-7 0.2u 2e-7 0.5u 5e-7 1u 1e-6 2u 2.0013e-6]
    set text [model::table_text typical 10e-9 $currents $periods $firsts]
    list [regexp -line {^localparam real FAST_NS_3 = 4.0000;$} $text] [regexp -line {^localparam real SLOW_NS_0 = 6.0000;$} $text] \
        [regexp -line {^localparam real CURRENT_4 = 2.0013e-06;$} $text] [regexp -line {^localparam real PULSE_NS = 10.0000;$} $text] \
        [regexp -line {^localparam real FAST_FIRST_US_3 = 0.0400000;$} $text] [regexp -line {^localparam real SLOW_FIRST_US_0 = 0.0600000;$} $text]
} -result {1 1 1 1 1 1}

# the linear table's start-up is 100 ns, and 0.4 uA gives 350 ns
test model-first-spike {the model's first spike follows the table in 1/isyn from a start-up} -body {
    set directory [makeDirectory model_first]
    write_linear_table $directory
    set result {}
    foreach {range current} {fast 1e-6 fast 0.4e-6 slow 0.4e-6} {
        lassign [model::icarus $root $directory $range $current] period first
        lappend result [format %.4g $first]
    }
    set result
} -cleanup {
    removeDirectory model_first
} -result {2e-07 3.5e-07 3.5e-06}

# the linear table against a macro 10 percent slower in the slow range at 1.4 uA
test agreement-worst {the worst errors of a table against the macro's check points} -body {
    set directory [makeDirectory agreement]
    write_linear_table $directory
    set measured [dict create]
    foreach range {fast slow} {
        foreach current $model::checks {
            lassign [linear_times $range [model::amperes $current]] period first
            if {$range eq "slow" && $current eq "1.4u"} {
                set period [expr {1.1 * $period}]
            }
            dict set measured ${range}_$current [list $period $first [model::amperes $current]]
        }
    }
    set results [model::compare $root $directory $measured model]
    lmap error [model::worst $results [dict keys $measured]] {format %.2f $error}
} -cleanup {
    removeDirectory agreement
} -result {10.00 0.00}

# the macro's runs at 8 percent above the nominal currents, as a plain mirror sinks them
test agreement-pin-current {the model is given the current measured into the pin, not the nominal one} -body {
    set directory [makeDirectory agreement_pin]
    write_linear_table $directory
    set measured [dict create]
    foreach range {fast slow} {
        foreach current $model::checks {
            set amperes [expr {1.08 * [model::amperes $current]}]
            lassign [linear_times $range $amperes] period first
            dict set measured ${range}_$current [list $period $first $amperes]
        }
    }
    set results [model::compare $root $directory $measured model]
    lmap error [model::worst $results [dict keys $measured]] {format %.2f $error}
} -cleanup {
    removeDirectory agreement_pin
} -result {0.00 0.00}

test model-no-table {a table without first spikes does not compile} -body {
    set directory [makeDirectory model_old]
    file copy [file join $cases rate_table.svh] [file join $directory aucspikecell_table.svh]
    model::icarus $root $directory fast 1e-6
} -cleanup {
    removeDirectory model_old
} -returnCodes error -match glob -result {*FIRST_US*}

cleanupTests
