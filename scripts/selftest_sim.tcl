namespace eval selftest_sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches {selftest_tb selftest_reset}
    variable sources {rtl/selftest.sv rtl/reset_synchronizer.sv rtl/aucspikecell_model.sv}
}

proc selftest_sim::read_log {log} {
    if {![file readable $log]} {
        error "selftest_sim: no log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

proc selftest_sim::summary {log text pattern} {
    set found [regexp -all -line -inline $pattern $text]
    if {[llength $found] != 3} {
        error "selftest_sim: $log has [expr {[llength $found] / 3}] summary lines, not one"
    }
    return [lrange $found 1 2]
}

# the bench lists each failed check on a FAIL line and ends with its totals
proc selftest_sim::failures {log} {
    set text [read_log $log]
    lassign [summary $log $text {^selftest_tb: (\d+) of (\d+) checks failed$}] failed checks
    if {$checks == 0} {
        error "selftest_sim: $log ran no check"
    }
    set listed [regexp -all -line {^FAIL } $text]
    if {$listed != $failed} {
        error "selftest_sim: $log lists $listed failed checks against a total of $failed"
    }
    return $failed
}

# the reset test lists each sample with unknown outputs on an UNKNOWN line
proc selftest_sim::unknown_outputs {log} {
    set text [read_log $log]
    lassign [summary $log $text {^selftest_reset: (\d+) unknown outputs in (\d+) samples$}] unknown samples
    if {$samples == 0} {
        error "selftest_sim: $log took no sample"
    }
    set listed 0
    foreach line [regexp -all -line -inline {^UNKNOWN .*$} $text] {
        if {![regexp {: count (\S+) done (\S+) fault (\S+)$} $line -> count done fault]} {
            error "selftest_sim: unread line '$line' in $log"
        }
        foreach value [list $count $done $fault] {
            incr listed [regexp {[xXzZ]} $value]
        }
    }
    if {$listed != $unknown} {
        error "selftest_sim: $log lists $listed unknown outputs against a total of $unknown"
    }
    return $unknown
}

proc selftest_sim::execute {log arguments} {
    if {[catch {exec {*}$arguments >& $log} message]} {
        error "selftest_sim: [lindex $arguments 0] failed, see $log: $message"
    }
}

proc selftest_sim::run {directory} {
    variable root
    variable benches
    variable sources

    file mkdir $directory
    foreach bench $benches {
        file delete -force [file join $directory $bench.vvp] [file join $directory $bench.log] \
            [file join $directory ${bench}_compile.log]
    }

    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    foreach bench $benches {
        set program [file join $directory $bench.vvp]
        execute [file join $directory ${bench}_compile.log] [list iverilog -g2012 -I [file join $root rtl] \
            -o $program [file join $root benches $bench.sv] {*}$files]
        execute [file join $directory $bench.log] [list vvp -n $program]
    }

    set figures [dict create]
    dict set figures failures [failures [file join $directory selftest_tb.log]]
    dict set figures unknown_outputs [unknown_outputs [file join $directory selftest_reset.log]]
    return $figures
}

proc selftest_sim::main {arguments} {
    variable root

    if {[llength $arguments] > 1} {
        puts stderr "usage: selftest_sim.tcl \[DIRECTORY\]"
        return 2
    }
    set directory [lindex $arguments 0]
    if {$directory eq ""} {
        if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
            set directory $::env(SIGNOFF_DIR)
        } else {
            set directory [file join $root build selftest]
        }
    }
    if {[catch {run $directory} figures]} {
        puts stderr $figures
        return 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [selftest_sim::main $argv]
}
