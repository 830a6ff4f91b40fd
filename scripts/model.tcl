source [file join [file dirname [info script]] measure.tcl]

namespace eval model {}

set model::currents {0.1u 0.2u 0.5u 1u 2u}
set model::checks {0.3u 1.4u}

# the low end of the input, where the table in rtl/ is also held to the macro
set model::low_check 0.1u

# the corner whose table rtl/ keeps
set model::rtl_corner typical

proc model::amperes {text} {
    if {![regexp {^([0-9.]+)u$} $text -> value] || ![string is double -strict $value]} {
        error "model: bad current $text"
    }
    return [expr {$value * 1e-6}]
}

# a run deck: the deck's title, the corner and the cells, then its body with rooted includes
proc model::compose {deck root header netlist path} {
    set channel [open [file join $root $deck] r]
    set lines [split [read $channel] "\n"]
    close $channel

    set out [list [lindex $lines 0] ".include $header" ".include $netlist" ".include [file join [file dirname $path] flop.spice]"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> file] && [file pathtype $file] eq "relative"} {
            set line ".include [file join $root $file]"
        }
        lappend out $line
    }
    set channel [open $path w]
    puts $channel [join $out "\n"]
    close $channel
}

# the spike load's flip-flop, taken from the kit's netlist
proc model::flop {path} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $kit r]
    set text [read $channel]
    close $channel
    if {![regexp {\n(\.subckt sky130_fd_sc_hd__dfxtp_1 .*?\n\.ends[^\n]*)} $text -> cell]} {
        error "model: no sky130_fd_sc_hd__dfxtp_1 in $kit"
    }
    set channel [open $path w]
    puts $channel $cell
    close $channel
}

proc model::simulate {directory name} {
    set log [file join $directory $name.log]
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b $name.sp >$log 2>@1} message]
    cd $here
    if {$failed} {
        error "model: ngspice failed on $name ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        error "model: ngspice reported '$line' on $name"
    }
    return [measure::windows $log]
}

# period from the edges in a window, or 0 where too few edges fall in it
proc model::period {directory name windows skip} {
    lassign [measure::window $windows $name] from to
    set data [waveform::read [file join $directory $name]]
    set edges [measure::edges $data $from $to]
    if {[llength $edges] < $skip + 2} {
        return 0
    }
    return [waveform::period $edges $skip]
}

# mean current into the isyn pin over the cycles that give the period, or 0 where too few edges fall in the window
proc model::pin_current {directory name windows skip} {
    lassign [measure::window $windows $name] from to
    set data [waveform::read [file join $directory $name]]
    set edges [lrange [measure::edges $data $from $to] $skip end]
    if {[llength $edges] < 2} {
        return 0
    }
    return [waveform::mean [waveform::column $data time] [waveform::column $data i(vpin)] [lindex $edges 0] [lindex $edges end]]
}

proc model::pulse_width {directory name windows} {
    lassign [measure::window $windows $name] from to
    set data [waveform::read [file join $directory $name]]
    set times [waveform::column $data time]
    set widths {}
    foreach pulse [waveform::pulses $times [waveform::column $data v(spike)] [measure::full_swing $data] $from $to] {
        lappend widths [lindex $pulse 3]
    }
    if {[llength $widths] == 0} {
        return 0
    }
    return [waveform::median $widths]
}

# time from the window's start to the first spike edge, or 0 where no edge falls in the window
proc model::first_spike {directory name windows} {
    lassign [measure::window $windows $name] from to
    set data [waveform::read [file join $directory $name]]
    set edges [measure::edges $data $from $to]
    if {[llength $edges] == 0} {
        return 0
    }
    return [expr {[lindex $edges 0] - $from}]
}

# each current is the one measured into the isyn pin
proc model::table_text {corner pulse currents periods firsts} {
    set lines [list \
        "// written by scripts/model.tcl (make model) from block runs at the $corner corner" \
        [format "localparam real PULSE_NS = %.4f;" [expr {$pulse * 1e9}]]]
    set k 0
    foreach current $model::currents {
        lappend lines [format "localparam real CURRENT_%d = %.5g;" $k [dict get $currents $current]]
        incr k
    }
    foreach range {fast slow} {
        set k 0
        foreach current $model::currents {
            set name [string toupper $range]_NS_$k
            lappend lines [format "localparam real %s = %.4f;" $name [expr {[dict get $periods ${range}_$current] * 1e9}]]
            incr k
        }
    }

    # first spikes in microseconds, so that their names stay out of the periods' *_NS_* that scripts/plot.tcl reads
    foreach range {fast slow} {
        set k 0
        foreach current $model::currents {
            set name [string toupper $range]_FIRST_US_$k
            lappend lines [format "localparam real %s = %.7f;" $name [expr {[dict get $firsts ${range}_$current] * 1e6}]]
            incr k
        }
    }
    return "[join $lines "\n"]\n"
}

# the model's period and first spike in Icarus, from the table in directory, at a current in amperes
proc model::icarus {root directory range amperes} {
    set binary [file join $directory model_tb.vvp]
    if {![file exists $binary]} {
        set log [file join $directory iverilog.log]
        if {[catch {exec iverilog -g2012 -I $directory -o $binary \
                [file join $root rtl aucspikecell_model.sv] [file join $root benches model_tb.sv] >$log 2>@1}]} {
            set channel [open $log r]
            set first [lindex [split [string trim [read $channel]] "\n"] 0]
            close $channel
            error "model: the model does not compile with the table in $directory: $first"
        }
    }
    set slow [expr {$range eq "slow"}]
    set output [exec vvp -n $binary +current=[format %.6e $amperes] +slow=$slow]
    if {![regexp -line {^period_ns = ([-+0-9.eE]+)$} $output -> period]
            || ![regexp -line {^first_ns = ([-+0-9.eE]+)$} $output -> first]} {
        error "model: no period or first spike from the model at $range [format %.4g $amperes] A"
    }
    return [list [expr {$period * 1e-9}] [expr {$first * 1e-9}]]
}

# period, first spike and pin current of a run, or an empty list where it gave fewer than three spikes
proc model::cycles {directory name windows} {
    set period [period $directory $name $windows 1]
    set first [first_spike $directory $name $windows]
    if {!($period > 0 && $first > 0)} {
        return {}
    }
    return [list $period $first [pin_current $directory $name $windows 1]]
}

# the table's current at a point, from both ranges' runs, which the table's one current must fit
proc model::table_current {measured current} {
    set fast [lindex [dict get $measured fast_$current] 2]
    set slow [lindex [dict get $measured slow_$current] 2]
    if {!($fast > 0 && $slow > 0) || abs($fast / $slow - 1.0) > 0.002} {
        error "model: the pin current at $current is $fast A in the fast range and $slow A in the slow range"
    }
    return [expr {0.5 * ($fast + $slow)}]
}

proc model::run {root directory header netlist corner} {
    file mkdir $directory
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    flop [file join $directory flop.spice]

    # block runs behind the table
    compose benches/model_blocks.sp $root $header $netlist [file join $directory blocks.sp]
    set windows [simulate $directory blocks]
    set pulse [pulse_width $directory fast_1u $windows]
    set table [dict create]
    set complete [expr {$pulse > 0}]
    foreach range {fast slow} {
        foreach current $model::currents {
            set values [cycles $directory ${range}_$current $windows]
            if {$values eq ""} {
                set complete 0
                continue
            }
            dict set table ${range}_$current $values
        }
    }
    if {$complete} {
        set currents [dict create]
        set periods [dict create]
        set firsts [dict create]
        foreach current $model::currents {
            dict set currents $current [table_current $table $current]
        }
        dict for {point values} $table {
            lassign $values period first
            dict set periods $point $period
            dict set firsts $point $first
        }
        set channel [open [file join $directory aucspikecell_table.svh] w]
        puts -nonewline $channel [table_text $corner $pulse $currents $periods $firsts]
        close $channel
    }

    # the whole macro off the table
    compose benches/model_macro.sp $root $header $netlist [file join $directory macro.sp]
    set windows [simulate $directory macro]

    set figures [dict create fast_rate_mhz 0 error_pct 999 first_spike_error_pct 999]
    if {$corner eq $model::rtl_corner} {
        dict set figures rtl_error_pct 999
        dict set figures rtl_first_spike_error_pct 999
        dict set figures rtl_low_input_error_pct 999
    }
    if {$complete} {
        dict set figures fast_rate_mhz [expr {1e-6 / [lindex [icarus $root $directory fast 1e-6] 0]}]
    }

    # the macro at the check points and the low end
    set measured [dict create]
    foreach range {fast slow} {
        foreach current [list $model::low_check {*}$model::checks] {
            set values [cycles $directory ${range}_$current $windows]
            if {$values eq ""} {
                puts stderr "model: the macro gave fewer than three spikes at $range $current"
                return $figures
            }
            dict set measured ${range}_$current $values
        }
    }
    set checked [dict filter $measured script {point values} {expr {[lindex [split $point _] 1] in $model::checks}}]

    # the table in rtl/ against the same runs, at the corner it is written for
    if {$corner eq $model::rtl_corner} {
        set shipped [file join $directory rtl_table]
        file mkdir $shipped
        file copy -force [file join $root rtl aucspikecell_table.svh] $shipped
        set results [compare $root $shipped $measured "rtl table"]
        lassign [worst $results [dict keys $checked]] rate_error first_error
        dict set figures rtl_error_pct $rate_error
        dict set figures rtl_first_spike_error_pct $first_error
        dict set figures rtl_low_input_error_pct [lindex [worst $results [dict keys $measured]] 0]
    }

    if {!$complete} {
        puts stderr "model: the table has a point with fewer than three spikes, see [file join $directory blocks.log]"
        return $figures
    }
    lassign [worst [compare $root $directory $checked model] [dict keys $checked]] rate_error first_error
    dict set figures error_pct $rate_error
    dict set figures first_spike_error_pct $first_error
    return $figures
}

# the model with the table in directory at each measured point, given the current measured into the pin there,
# as a dict of {period modelled first modelled_first} under the point
proc model::compare {root directory measured label} {
    set results [dict create]
    dict for {point values} $measured {
        lassign $values period first amperes
        lassign [split $point _] range current
        lassign [icarus $root $directory $range $amperes] modelled modelled_first
        puts stderr [format "model: %s %s pin %.5g uA macro %.4f MHz, %s %.4f MHz" \
            $range $current [expr {$amperes * 1e6}] [expr {1e-6 / $period}] $label [expr {1e-6 / $modelled}]]
        puts stderr [format "model: %s %s pin %.5g uA first spike macro %.4f us, %s %.4f us" \
            $range $current [expr {$amperes * 1e6}] [expr {$first * 1e6}] $label [expr {$modelled_first * 1e6}]]
        dict set results $point [list $period $modelled $first $modelled_first]
    }
    return $results
}

# worst rate and first-spike errors in percent over the named points
proc model::worst {results points} {
    set pairs {}
    set delays {}
    foreach point $points {
        lassign [dict get $results $point] period modelled first modelled_first
        lappend pairs $period $modelled
        lappend delays $first $modelled_first
    }
    return [list [worst_error $pairs] [worst_delay_error $delays]]
}

# worst rate error in percent over pairs of transistor and model periods
proc model::worst_error {pairs} {
    set worst 0.0
    foreach {measured modelled} $pairs {
        if {!($measured > 0 && $modelled > 0)} {
            error "model: a period of $measured or $modelled s gives no rate"
        }
        set worst [expr {max($worst, 100.0 * abs($measured / $modelled - 1.0))}]
    }
    return $worst
}

# worst error in percent of the model's first spikes against the transistors
proc model::worst_delay_error {pairs} {
    set worst 0.0
    foreach {measured modelled} $pairs {
        if {!($measured > 0 && $modelled > 0)} {
            error "model: a first spike at $measured or $modelled s is no delay"
        }
        set worst [expr {max($worst, 100.0 * abs($modelled / $measured - 1.0))}]
    }
    return $worst
}

proc model::main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            puts stderr "model: $name is unset, so run this under signoff"
            return 2
        }
    }
    set root [pwd]
    if {[catch {run $root $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_CORNER)} figures]} {
        puts stderr $figures
        return 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [model::main]
}
