namespace eval waveform {}

# table written by ngspice wrdata with wr_singlescale and wr_vecnames
proc waveform::read {path} {
    if {![file readable $path]} {
        error "waveform: no data file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "waveform: $path holds no samples"
    }
    set names [string trim [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform: $path does not start with a time column"
    }
    set width [llength $names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [string trim $line]
        if {[llength $values] != $width} {
            error "waveform: $path line $row has [llength $values] values, not $width"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "waveform: $path line $row has '$value' under $name"
            }
            dict lappend columns $name $value
        }
    }

    set previous -Inf
    foreach t [dict get $columns time] {
        if {$t < $previous} {
            error "waveform: $path time runs backwards at $t"
        }
        set previous $t
    }
    return $columns
}

proc waveform::column {columns name} {
    if {![dict exists $columns $name]} {
        error "waveform: no column $name (have [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# interpolated times where values cross level, direction rise or fall
proc waveform::crossings {times values level direction {from -Inf} {to Inf}} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 > $from && $t0 < $to} {
            set up [expr {$v0 < $level && $v1 >= $level}]
            set down [expr {$v0 > $level && $v1 <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                if {$t >= $from && $t <= $to} {
                    lappend result $t
                }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# excursions above a low level, each as {start stop peak width}
# where width is measured at half the full swing
proc waveform::pulses {times values full {from -Inf} {to Inf}} {
    set low [expr {0.1 * $full}]
    set half [expr {0.5 * $full}]
    set starts [crossings $times $values $low rise $from $to]
    set result {}
    foreach start $starts {
        set stops [crossings $times $values $low fall $start $to]
        if {[llength $stops] == 0} {
            continue
        }
        set stop [lindex $stops 0]
        set peak -Inf
        foreach t $times v $values {
            if {$t >= $start && $t <= $stop && $v > $peak} {
                set peak $v
            }
        }
        set up [crossings $times $values $half rise $start $stop]
        set down [crossings $times $values $half fall $start $stop]
        set width 0.0
        if {[llength $up] > 0 && [llength $down] > 0} {
            set width [expr {[lindex $down end] - [lindex $up 0]}]
        }
        lappend result [list $start $stop $peak $width]
    }
    return $result
}

proc waveform::median {numbers} {
    if {[llength $numbers] == 0} {
        error "waveform: median of nothing"
    }
    set sorted [lsort -real $numbers]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# a pulse is a runt when it misses 90 percent of the swing
# or is narrower than half the median width, or than half the typical width where one is given
proc waveform::runts {pulses full {typical {}}} {
    if {[llength $pulses] == 0} {
        return 0
    }
    if {$typical eq ""} {
        set widths {}
        foreach pulse $pulses {
            lappend widths [lindex $pulse 3]
        }
        set typical [median $widths]
    }
    set count 0
    foreach pulse $pulses {
        lassign $pulse start stop peak width
        if {$peak < 0.9 * $full || $width < 0.5 * $typical} {
            incr count
        }
    }
    return $count
}

# mean period of the edges after the first skip of them
proc waveform::period {edges {skip 1}} {
    set used [lrange $edges $skip end]
    if {[llength $used] < 2} {
        error "waveform: [llength $used] edges give no period"
    }
    return [expr {([lindex $used end] - [lindex $used 0]) / ([llength $used] - 1)}]
}

# at least three edges, and the last two periods within ten percent
proc waveform::oscillates {edges} {
    if {[llength $edges] < 3} {
        return 0
    }
    set last [expr {[lindex $edges end] - [lindex $edges end-1]}]
    set before [expr {[lindex $edges end-1] - [lindex $edges end-2]}]
    if {$before <= 0 || abs($last - $before) > 0.1 * $before} {
        return 0
    }
    return 1
}

# trapezoidal mean of values between from and to
proc waveform::mean {times values from to} {
    if {!($to > $from)} {
        error "waveform: empty window $from to $to"
    }
    set area 0.0
    set covered 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b > $a && $t1 > $t0} {
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
            set covered [expr {$covered + $b - $a}]
        }
        set t0 $t1
        set v0 $v1
    }
    if {$covered < 0.999 * ($to - $from)} {
        error "waveform: data cover only $covered s of the window $from to $to"
    }
    return [expr {$area / $covered}]
}

# the last sample at or before time
proc waveform::sample {times values time} {
    set result {}
    foreach t $times v $values {
        if {$t > $time} {
            break
        }
        set result $v
    }
    if {$result eq ""} {
        error "waveform: no sample at or before $time"
    }
    return $result
}

proc waveform::maximum {times values from to} {
    set peak -Inf
    foreach t $times v $values {
        if {$t >= $from && $t <= $to && $v > $peak} {
            set peak $v
        }
    }
    if {$peak == -Inf} {
        error "waveform: no samples between $from and $to"
    }
    return $peak
}
