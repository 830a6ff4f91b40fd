namespace eval plot {}

set plot::root [file dirname [file dirname [file normalize [info script]]]]
set plot::number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set plot::terminal {pngcairo size 720,450 font "DejaVu Sans,10"}

proc plot::read_text {path what} {
    if {![file readable $path]} {
        error "plot: no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plot::write {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# every localparam of a period table that scripts/model.tcl wrote
proc plot::read_table {path} {
    set values [dict create]
    set row 0
    foreach line [split [read_text $path table] "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        if {![regexp "^localparam real (\[A-Z\]\[A-Z0-9_\]*) = ($plot::number);\$" $line -> name value]} {
            error "plot: $path line $row is not a localparam: $line"
        }
        if {[dict exists $values $name]} {
            error "plot: $path sets $name twice"
        }
        dict set values $name $value
    }
    return $values
}

# {fast {{current_ua rate_mhz} ...} slow {...}} from a period table
proc plot::rates {path} {
    set values [read_table $path]
    if {![dict exists $values CURRENT_0]} {
        error "plot: $path has no CURRENT_0"
    }
    set result [dict create fast {} slow {}]
    for {set k 0} {[dict exists $values CURRENT_$k]} {incr k} {
        set current [dict get $values CURRENT_$k]
        foreach range {fast slow} {
            set name [string toupper $range]_NS_$k
            if {![dict exists $values $name]} {
                error "plot: $path has CURRENT_$k but no $name"
            }
            set period [dict get $values $name]
            if {!($current > 0 && $period > 0)} {
                error "plot: $path gives $name = $period at CURRENT_$k = $current"
            }
            dict lappend result $range [list [expr {$current * 1e6}] [expr {1e3 / $period}]]
        }
    }
    foreach name [dict keys $values {*_NS_*}] {
        if {![regexp {^(FAST|SLOW)_NS_([0-9]+)$} $name -> - index] || $index >= $k} {
            error "plot: $path has $name with no current"
        }
    }
    if {$k < 2} {
        error "plot: $path has one current, too few for a line"
    }
    return $result
}

# legend text of each corner in the limits, such as "typical (tt, 1.8 V, 27 C)"
proc plot::corners {path} {
    set blocks {}
    set inside 0
    foreach line [split [read_text $path "corner list"] "\n"] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} {
                lappend blocks [dict create]
            }
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?$} $line -> key value]} {
            lset blocks end [dict replace [lindex $blocks end] $key $value]
        }
    }
    set result [dict create]
    foreach block $blocks {
        foreach key {name process vdd temp} {
            if {![dict exists $block $key]} {
                error "plot: a corner in $path has no $key"
            }
        }
        dict set result [dict get $block name] [format "%s (%s, %s V, %s \u00b0C)" \
            [dict get $block name] [dict get $block process] [dict get $block vdd] [dict get $block temp]]
    }
    return $result
}

# rows of time and the values, from pairs of time and value as ngspice's gnuplot command writes them
proc plot::read_signals {path count} {
    set rows {}
    set previous -Inf
    set row 0
    foreach line [split [string trimright [read_text $path "signal table"]] "\n"] {
        incr row
        set fields [string trim $line]
        if {$fields eq ""} {
            error "plot: $path line $row is blank, so its time runs backwards"
        }
        if {[llength $fields] != 2 * $count} {
            error "plot: $path line $row has [llength $fields] values, not [expr {2 * $count}]"
        }
        foreach field $fields {
            if {![regexp "^$plot::number\$" $field]} {
                error "plot: $path line $row has '$field'"
            }
        }
        set time [lindex $fields 0]
        set values {}
        foreach {scale value} $fields {
            if {$scale != $time} {
                error "plot: $path line $row has times $time and $scale"
            }
            lappend values $value
        }
        if {$time < $previous} {
            error "plot: $path time runs backwards at line $row"
        }
        set previous $time
        lappend rows [list $time {*}$values]
    }
    if {[llength $rows] < 2} {
        error "plot: $path holds [llength $rows] samples"
    }
    return $rows
}

proc plot::quoted {path} {
    if {[string first ' $path] >= 0} {
        error "plot: gnuplot cannot quote $path"
    }
    return '$path'
}

proc plot::draw {script output} {
    if {[auto_execok gnuplot] eq ""} {
        error "plot: gnuplot is not installed"
    }
    file delete $output
    if {[catch {exec gnuplot $script} message]} {
        error "plot: gnuplot failed on $script: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "plot: gnuplot wrote no $output"
    }
    set channel [open $output rb]
    set signature [read $channel 8]
    close $channel
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        error "plot: $output is not a PNG"
    }
}

# 1, 2 and 5 of each decade from low to high, since the tables' currents are measured and not round
proc plot::ticks {low high} {
    set ticks {}
    for {set decade [expr {int(floor(log10($low)))}]} {$decade <= int(ceil(log10($high)))} {incr decade} {
        foreach step {1 2 5} {
            set tick [expr {$step * pow(10, $decade)}]
            if {$tick >= $low && $tick <= $high} {
                lappend ticks [format %g $tick]
            }
        }
    }
    return $ticks
}

proc plot::rate {output pairs} {
    set legends [corners [file join $plot::root signoff aucspikecell.limits.toml]]
    set directory [file join $plot::root build plots rate]
    file mkdir $directory
    set data [file join $directory rate.data]

    # one block for each range and corner
    set blocks {}
    set given {}
    set tables {}
    set currents {}
    set all_rates {}
    foreach {corner path} $pairs {
        if {![dict exists $legends $corner]} {
            error "plot: no corner $corner in the limits"
        }
        if {$corner in $given} {
            error "plot: corner $corner given twice"
        }
        set rates [rates $path]
        lappend given $corner
        lappend tables $path
        foreach range {fast slow} {
            set lines [list "# $range range, $corner corner"]
            foreach point [dict get $rates $range] {
                lappend currents [lindex $point 0]
                lappend all_rates [lindex $point 1]
                lappend lines [format "%.6g %.6g" {*}$point]
            }
            lappend blocks [list $range $corner [join $lines "\n"]]
        }
    }
    set text "# written by scripts/plot.tcl (make plots) from [join $tables {, }]\n"
    append text "# input current (uA), spike rate (MHz)\n"
    set bodies {}
    foreach block $blocks {
        lappend bodies [lindex $block 2]
    }
    append text [join $bodies "\n\n\n"] "\n"
    write $data $text

    # colour by corner, dash and point by range
    set colours {#000000 #1f5fbf #c0392b #2e8b57 #7f3fbf}
    set styles {fast {dashtype 1 pointtype 7} slow {dashtype 2 pointtype 6}}
    set plots {}
    set index 0
    foreach block $blocks {
        lassign $block range corner
        set colour [lindex $colours [expr {[lsearch $given $corner] % [llength $colours]}]]
        lappend plots [format {%s index %d using 1:2 with linespoints linewidth 1.5 linecolor rgb "%s" %s pointsize 0.8 title "%s range, %s"} \
            [quoted $data] $index $colour [dict get $styles $range] $range [dict get $legends $corner]]
        incr index
    }
    set currents [lsort -real -unique $currents]
    set low [expr {0.8 * [lindex $currents 0]}]
    set high [expr {1.25 * [lindex $currents end]}]
    set slowest [tcl::mathfunc::min {*}$all_rates]
    set fastest [tcl::mathfunc::max {*}$all_rates]
    set script [file join $directory rate.gp]
    write $script [join [list \
        "# written by scripts/plot.tcl (make plots)" \
        "set terminal $plot::terminal" \
        "set output [quoted [file normalize $output]]" \
        "set logscale xy" \
        [format "set xrange \[%.4g:%.4g\]" $low $high] \
        "set xtics ([join [ticks $low $high] {, }])" \
        [format "set yrange \[%.4g:%.4g\]" [expr {0.5 * $slowest}] [expr {8 * $fastest}]] \
        "set mytics 10" \
        "set xlabel \"input current (\u00b5A)\"" \
        "set ylabel \"spike rate (MHz)\"" \
        "set grid xtics ytics mxtics mytics linecolor rgb \"#d0d0d0\"" \
        "set key top left Left reverse box opaque samplen 3 spacing 1.1" \
        "plot [join $plots ", \\\n    "]" \
        ""] "\n"]
    draw $script $output
}

proc plot::wake {output path} {
    # columns in the order of the gnuplot command in benches/waveform.sp
    set names {en vddv vmem spike}
    set rows [read_signals $path [llength $names]]
    set directory [file join $plot::root build plots wake]
    file mkdir $directory
    set data [file join $directory wake.data]

    set lines [list "# written by scripts/plot.tcl (make plots) from $path" "# time (us), [join $names {, }] (V)"]
    set full 0.0
    foreach row $rows {
        set values [lrange $row 1 end]
        set full [expr {max($full, [lindex $values 0])}]
        lappend lines [format "%.6f [join [lrepeat [llength $values] %.5f]]" [expr {[lindex $row 0] * 1e6}] {*}$values]
    }
    if {!($full > 0)} {
        error "plot: en in $path never rises above 0 V"
    }
    set full [expr {round($full * 100) / 100.0}]
    write $data "[join $lines "\n"]\n"

    # one panel per signal on a common time axis
    set start [expr {[lindex $rows 0 0] * 1e6}]
    set stop [expr {[lindex $rows end 0] * 1e6}]
    set commands [list \
        "# written by scripts/plot.tcl (make plots)" \
        "set terminal $plot::terminal" \
        "set output [quoted [file normalize $output]]" \
        "set multiplot layout [llength $names],1 margins 0.1,0.97,0.11,0.97 spacing 0,0.025" \
        "set xrange \[$start:$stop\]" \
        [format "set yrange \[%.3f:%.3f\]" [expr {-0.15 * $full}] [expr {1.2 * $full}]] \
        [format "set ytics 0,%g,%g format \"%%g\"" [expr {0.5 * $full}] [expr {1.01 * $full}]] \
        "set grid xtics ytics linecolor rgb \"#d0d0d0\"" \
        "unset key" \
        "set format x \"\""]
    set colours {#1f5fbf #7f3fbf #2e8b57 #c0392b}
    foreach name $names colour $colours column {2 3 4 5} {
        if {$name eq [lindex $names end]} {
            lappend commands "set format x \"%g\"" "set xlabel \"time (\u00b5s)\""
        }
        lappend commands "set ylabel \"$name (V)\"" \
            "plot [quoted $data] using 1:$column with lines linewidth 1.5 linecolor rgb \"$colour\""
    }
    lappend commands "unset multiplot" ""
    set script [file join $directory wake.gp]
    write $script [join $commands "\n"]
    draw $script $output
}

proc plot::main {arguments} {
    set usage "usage: tclsh scripts/plot.tcl rate OUTPUT.png CORNER TABLE \[CORNER TABLE ...\]\n       tclsh scripts/plot.tcl wake OUTPUT.png SIGNALS"
    set pairs [lrange $arguments 2 end]
    set kind [lindex $arguments 0]
    set output [lindex $arguments 1]
    if {$kind eq "rate" && [llength $pairs] >= 2 && [llength $pairs] % 2 == 0} {
        set failed [catch {rate $output $pairs} message]
    } elseif {$kind eq "wake" && [llength $pairs] == 1} {
        set failed [catch {wake $output [lindex $pairs 0]} message]
    } else {
        puts stderr $usage
        return 2
    }
    if {$failed} {
        puts stderr $message
        return 1
    }
    puts "plot: wrote $output ([file size $output] bytes)"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [plot::main $argv]
}
