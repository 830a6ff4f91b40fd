package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stress.tcl]

# an ngspice binary raw file of the given vectors, a list of {name type samples}
proc write_raw {path vectors {points {}} {flags real} {cut 0}} {
    set count [llength $vectors]
    if {$points eq ""} {
        set points [llength [lindex $vectors 0 2]]
    }
    set channel [open $path wb]
    puts $channel "Title: stress case"
    puts $channel "Plotname: Transient Analysis"
    puts $channel "Flags: $flags"
    puts $channel "No. Variables: $count"
    puts $channel "No. Points: $points"
    puts $channel "Variables:"
    set i 0
    foreach vector $vectors {
        lassign $vector name type
        puts $channel "\t$i\t$name\t$type"
        incr i
    }
    puts $channel "Binary:"
    set samples {}
    for {set p 0} {$p < $points} {incr p} {
        foreach vector $vectors {
            lappend samples [lindex $vector 2 $p]
        }
    }
    if {$cut} {
        set samples [lrange $samples 0 end-1]
    }
    puts -nonewline $channel [binary format q* $samples]
    close $channel
}

proc vectors {above below} {
    list {time time {0 1e-9 2e-9 3e-9}} \
        {v(vdd) voltage {1.8 1.8 1.8 1.8}} \
        [list v(xdut.high) voltage [list 0.0 1.8 [expr {1.8 + $above}] 1.8]] \
        [list v(xdut.low) voltage [list 0.0 [expr {-$below}] 0.0 0.0]] \
        {v(bench) voltage {0.0 5.0 -5.0 0.0}} \
        {v(m.xdut.xmn.msky130_fd_pr__nfet_01v8#body) voltage {0.0 -3.0 0.0 0.0}} \
        {i(vdd) current {0.0 -1.0 -1.0 0.0}}
}

test excursion-below {a node below vss beats a smaller one above vdd, and nodes outside the macro do not count} -body {
    set path [makeFile {} below.raw]
    write_raw $path [vectors 0.10 0.15]
    lassign [stress::excursion [stress::read $path]] worst node
    list [format %.3g [expr {$worst * 1e3}]] $node
} -result {150 xdut.low}

test excursion-above {a node above vdd beats a smaller one below vss} -body {
    set path [makeFile {} above.raw]
    write_raw $path [vectors 0.15 0.10]
    lassign [stress::excursion [stress::read $path]] worst node
    list [format %.3g [expr {$worst * 1e3}]] $node
} -result {150 xdut.high}

test blocks {each leaf block, the nets between blocks and the pins keep their own worst node} -body {
    set peaks [dict create xdut.xheader.stack 0.2 xdut.xheader.latch 0.05 xdut.xcore.xbank.plate 0.3 \
        xdut.xcore.vout 0.01 xdut.hold 0.12 spike 0.02]
    dict map {block worst} [stress::blocks $peaks] {
        lassign $worst beyond node
        list [format %.3g [expr {$beyond * 1e3}]] $node
    }
} -result {xdut.xheader {200 xdut.xheader.stack} xdut.xcore.xbank {300 xdut.xcore.xbank.plate} macro {120 xdut.hold} pins {20 spike}}

test read-missing {a missing raw file fails} -body {
    stress::read [file join [temporaryDirectory] no_such.raw]
} -returnCodes error -match glob -result {*no raw file*}

test read-short {a raw file cut short fails} -body {
    set path [makeFile {} short.raw]
    write_raw $path [vectors 0.1 0.1] {} real 1
    stress::read $path
} -returnCodes error -match glob -result {*bytes of samples*}

test read-complex {a raw file of complex vectors fails} -body {
    set path [makeFile {} complex.raw]
    write_raw $path [vectors 0.1 0.1] {} complex
    stress::read $path
} -returnCodes error -match glob -result {*only real vectors*}

test read-garbled {a header without its point count fails} -body {
    set path [makeFile "Title: x\nNo. Variables: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n" garbled.raw]
    stress::read $path
} -returnCodes error -match glob -result {*incomplete*}

test excursion-outside {a raw file with no node of the macro fails} -body {
    set path [makeFile {} outside.raw]
    write_raw $path {{time time {0 1e-9}} {v(vdd) voltage {1.8 1.8}} {v(bench) voltage {0 1}}}
    stress::excursion [stress::read $path]
} -returnCodes error -match glob -result {*no node of the macro*}

cleanupTests
