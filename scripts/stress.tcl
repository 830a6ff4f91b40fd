namespace eval stress {}

# an ngspice binary raw file of real vectors, as a dict of names, types, points and the samples
proc stress::read {path} {
    if {![file readable $path]} {
        error "stress: no raw file $path"
    }
    set channel [open $path rb]
    set names {}
    set types {}
    set count -1
    set points -1
    while {[gets $channel line] >= 0} {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            close $channel
            error "stress: flags '$flags' in $path, only real vectors are read"
        }
        if {$line eq "Variables:"} {
            if {$count < 1} {
                close $channel
                error "stress: no variable count before the variables in $path"
            }
            for {set i 0} {$i < $count} {incr i} {
                if {[gets $channel line] < 0 || ![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> index name type] || $index != $i} {
                    close $channel
                    error "stress: variable $i unreadable in $path"
                }
                regexp {^v\((.*)\)$} $name -> name
                lappend names $name
                lappend types $type
            }
            continue
        }
        if {$line eq "Binary:"} {
            break
        }
    }
    if {$points < 1 || [llength $names] != $count} {
        close $channel
        error "stress: header of $path incomplete"
    }
    set bytes [::read $channel]
    close $channel
    set wanted [expr {8 * $count * $points}]
    if {[string length $bytes] != $wanted} {
        error "stress: $path holds [string length $bytes] bytes of samples, $wanted expected"
    }
    binary scan $bytes q* samples
    return [dict create names $names types $types points $points samples $samples]
}

# the farthest each node of the macro goes above vdd or below vss, as a dict of node and volts.
# the models' own body nodes (m.* with #) are not circuit nodes and are left out
proc stress::peaks {raw} {
    set names [dict get $raw names]
    set types [dict get $raw types]
    set samples [dict get $raw samples]
    set count [llength $names]
    set supply [lsearch -exact $names vdd]
    if {$supply < 0} {
        error "stress: no vdd vector"
    }

    set columns {}
    foreach name $names type $types {
        set inside [expr {[string match xdut.* $name] || $name in {en range isyn spike}}]
        if {$type eq "voltage" && $inside} {
            lappend columns [lsearch -exact $names $name]
        }
    }
    if {$columns eq ""} {
        error "stress: no node of the macro in the raw file"
    }

    set worst [lrepeat [llength $columns] -Inf]
    set points [dict get $raw points]
    for {set p 0} {$p < $points} {incr p} {
        set row [lrange $samples [expr {$p * $count}] [expr {($p + 1) * $count - 1}]]
        set top [lindex $row $supply]
        set i 0
        foreach column $columns {
            set value [lindex $row $column]
            set beyond [expr {max($value - $top, -$value)}]
            if {$beyond > [lindex $worst $i]} {
                lset worst $i $beyond
            }
            incr i
        }
    }

    set peaks [dict create]
    foreach column $columns beyond $worst {
        dict set peaks [lindex $names $column] $beyond
    }
    return $peaks
}

# the farthest any node goes beyond the rails, with the node that does it
proc stress::farthest {peaks} {
    set worst -Inf
    set node ""
    dict for {name beyond} $peaks {
        if {$beyond > $worst} {
            set worst $beyond
            set node $name
        }
    }
    return [list $worst $node]
}

proc stress::excursion {raw} {
    return [farthest [peaks $raw]]
}

# the macro's leaf blocks, by instance path
variable stress::leaves {
    xdut.xheader xdut.xbias xdut.xsynmirror
    xdut.xcore.xcellbody xdut.xcore.xmembrane xdut.xcore.xbank xdut.xcore.xschmitt
}

# the worst node of each leaf block, of the nets between the blocks (macro) and of the pins
proc stress::blocks {peaks} {
    variable leaves
    set blocks [dict create]
    dict for {name beyond} $peaks {
        set block [expr {[string match xdut.* $name] ? "macro" : "pins"}]
        foreach leaf $leaves {
            if {[string match $leaf.* $name]} {
                set block $leaf
            }
        }
        if {![dict exists $blocks $block] || $beyond > [lindex [dict get $blocks $block] 0]} {
            dict set blocks $block [list $beyond $name]
        }
    }
    return $blocks
}

proc stress::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: stress.tcl \[DIRECTORY\]"
        return 2
    }
    set directory [lindex $arguments 0]
    if {$directory eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            puts stderr "stress: no directory given and SIGNOFF_DIR unset"
            return 2
        }
        set directory $::env(SIGNOFF_DIR)
    }
    if {[catch {peaks [read [file join $directory stress.raw]]} peaks]} {
        puts stderr $peaks
        puts "node_excursion_mv = 9999"
        return 1
    }
    dict for {block worst} [blocks $peaks] {
        lassign $worst beyond node
        puts [format "worst of %s: %.1f mV at %s" $block [expr {$beyond * 1e3}] $node]
    }
    lassign [farthest $peaks] worst node
    puts "worst node: $node"
    puts [format "node_excursion_mv = %.6g" [expr {$worst * 1e3}]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [stress::main $argv]
}
