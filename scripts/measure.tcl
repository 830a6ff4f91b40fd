source [file join [file dirname [info script]] waveform.tcl]

namespace eval measure {}

# values printed when a figure cannot be made, each failing its row
set measure::failing {
    wake {first_spike_us 999 rate_mhz 0 supply_ua 999 zero_input_spikes 999 runt_pulses 999 selftest_pass 0 selftest_count 0}
    ranges {period_ratio 0 fast_oscillates 0 slow_oscillates 0 fast_rate_mhz 0 runt_pulses 999 vmem_after_pulse_mv 9999 extra_pulses 999}
    tracking {span_min 0 gate_headroom_mv -999 isyn_pin_v 0}
    rewake {first_spike_us 999}
    typical {rate_mhz 0 gate_peak_v 999 supply_ua 999 first_spike_us 999 energy_pj 999}
    core {rate_mhz 0}
    silence {spikes_after_stop 999 last_spike_after_stop_us 999 runt_pulses 999 leak_na 0}
    race {runt_pulses 999}
    powerup {early_spikes 999 first_spike_us 999}
}

# steps of each sweep in the race bench
set measure::race_steps 41

# the deck echoes "window NAME FROM TO" lines into its log
proc measure::windows {log} {
    if {![file readable $log]} {
        error "measure: no log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^window\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name from to]} {
            if {![string is double -strict $from] || ![string is double -strict $to] || !($to > $from)} {
                error "measure: bad window line '$line'"
            }
            dict set result $name [list $from $to]
        }
    }
    return $result
}

proc measure::window {windows name} {
    if {![dict exists $windows $name]} {
        error "measure: the log names no window $name"
    }
    return [dict get $windows $name]
}

proc measure::full_swing {data} {
    set supply [waveform::column $data v(vdd)]
    return [lindex [lsort -real $supply] end]
}

proc measure::edges {data from to} {
    set full [full_swing $data]
    set times [waveform::column $data time]
    set spike [waveform::column $data v(spike)]
    return [waveform::crossings $times $spike [expr {0.5 * $full}] rise $from $to]
}

proc measure::runts {data from to} {
    set full [full_swing $data]
    set times [waveform::column $data time]
    set spike [waveform::column $data v(spike)]
    return [waveform::runts [waveform::pulses $times $spike $full $from $to] $full]
}

proc measure::wake {data windows} {
    lassign [window $windows wake] on off
    lassign [window $windows zero] zero_on zero_off
    set times [waveform::column $data time]

    set edges [edges $data $on $off]
    if {[llength $edges] < 4} {
        error "measure: [llength $edges] spikes after wake"
    }
    set first [expr {([lindex $edges 0] - $on) * 1e6}]
    set period [waveform::period $edges 1]

    # whole periods only, so the membrane charge cancels
    set supply [waveform::column $data i(vdd)]
    set current [waveform::mean $times $supply [lindex $edges 1] [lindex $edges end]]

    set figures [dict create]
    dict set figures first_spike_us $first
    dict set figures rate_mhz [expr {1e-6 / $period}]
    dict set figures supply_ua [expr {-$current * 1e6}]
    dict set figures zero_input_spikes [llength [edges $data $zero_on $zero_off]]
    dict set figures runt_pulses [runts $data $on [lindex $times end]]
    set figures [dict merge $figures [selftest $data $off]]
    return $figures
}

# the self-test's outputs through dac bridges, read as the sleep entry begins
proc measure::selftest {data time} {
    set half [expr {0.5 * [full_swing $data]}]
    set times [waveform::column $data time]
    set level {}
    foreach name {done fault} {
        dict set level $name [expr {[waveform::sample $times [waveform::column $data v($name)] $time] > $half}]
    }
    set count 0
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set high [expr {[waveform::sample $times [waveform::column $data v(count$bit)] $time] > $half}]
        set count [expr {2 * $count + $high}]
    }
    set pass [expr {[dict get $level done] && ![dict get $level fault]}]
    return [list selftest_pass $pass selftest_count $count]
}

proc measure::ranges {data windows} {
    set times [waveform::column $data time]
    set fast 1
    set slow 1
    foreach current {1u 2u 0.1u} {
        foreach range {fast slow} {
            lassign [window $windows ${range}_$current] from to
            set edges [edges $data $from $to]
            set $range [expr {[set $range] && [waveform::oscillates $edges]}]
            set period($range,$current) [expr {[llength $edges] >= 3 ? [waveform::period $edges 1] : 0}]
        }
    }
    if {!($period(fast,1u) > 0 && $period(slow,1u) > 0)} {
        error "measure: no period at 1 uA in one of the ranges"
    }

    set figures [dict create]
    dict set figures period_ratio [expr {$period(slow,1u) / $period(fast,1u)}]
    dict set figures fast_oscillates $fast
    dict set figures slow_oscillates $slow
    dict set figures fast_rate_mhz [expr {1e-6 / $period(fast,1u)}]
    dict set figures runt_pulses [runts $data [lindex $times 0] [lindex $times end]]
    set figures [dict merge $figures [pulse_checks $data $windows {1u 2u 0.1u} {1u 2u}]]
    return $figures
}

# vmem at the end of every pulse, and pulses that come without the membrane having charged again.
# a run of fewer than five firings at a counted current cannot show an extra pulse, so it fails the count
proc measure::pulse_checks {data windows currents counted} {
    set half [expr {0.5 * [full_swing $data]}]
    set times [waveform::column $data time]
    set fire [waveform::column $data v(xdut.fire)]
    set vmem [waveform::column $data v(xdut.vmem)]

    set worst -Inf
    set extra 0
    foreach current $currents {
        foreach range {fast slow} {
            lassign [window $windows ${range}_$current] from to
            set rises [waveform::crossings $times $fire $half rise $from $to]
            set falls [waveform::crossings $times $fire $half fall $from $to]
            foreach fall $falls {
                set worst [expr {max($worst, [waveform::sample $times $vmem $fall])}]
            }
            if {$current ni $counted} {
                continue
            }
            if {[llength $rises] < 5} {
                puts stderr "measure: [llength $rises] firings in window ${range}_$current, fewer than five"
                set extra 999
                continue
            }

            # the highest vmem between each pulse's end and the next pulse
            set peaks {}
            foreach rise [lrange $rises 1 end] {
                set before [lmap fall $falls {expr {$fall < $rise ? $fall : [continue]}}]
                if {[llength $before] == 0} {
                    lappend peaks 0.0
                } else {
                    lappend peaks [waveform::maximum $times $vmem [lindex $before end] $rise]
                }
            }
            set charged [expr {0.5 * [tcl::mathfunc::max {*}$peaks]}]
            foreach peak $peaks {
                if {$peak < $charged} {
                    incr extra
                }
            }
        }
    }
    set after [expr {$worst == -Inf ? 9999 : $worst * 1e3}]
    return [dict create vmem_after_pulse_mv $after extra_pulses [expr {min($extra, 999)}]]
}

proc measure::tracking {data windows} {
    set times [waveform::column $data time]
    set spans {}
    foreach range {fast slow} {
        foreach current {0.1u 2u} {
            lassign [window $windows ${range}_$current] from to
            set rate($current) [expr {1.0 / [waveform::period [edges $data $from $to] 1]}]
        }
        lappend spans [expr {$rate(2u) / $rate(0.1u)}]
    }

    set full [full_swing $data]
    set peak [waveform::maximum $times [waveform::column $data v(xdut.vmem)] [lindex $times 0] [lindex $times end]]

    # the lowest pin voltage, each 2 uA window after its first 100 ns, which the sink takes to settle
    set negated [lmap value [waveform::column $data v(isyn)] {expr {-$value}}]
    set pins {}
    foreach range {fast slow} {
        lassign [window $windows ${range}_2u] from to
        lappend pins [expr {-[waveform::maximum $times $negated [expr {$from + 100e-9}] $to]}]
    }

    set figures [dict create]
    dict set figures span_min [tcl::mathfunc::min {*}$spans]
    dict set figures gate_headroom_mv [expr {($full - $peak) * 1e3}]
    dict set figures isyn_pin_v [tcl::mathfunc::min {*}$pins]
    return $figures
}

proc measure::typical {data windows} {
    if {[dict exists $windows zero]} {
        return [zero_input $data $windows]
    }
    lassign [window $windows wake] on off
    set times [waveform::column $data time]

    set edges [edges $data $on $off]
    if {[llength $edges] < 4} {
        error "measure: [llength $edges] spikes after wake"
    }
    set current [waveform::mean $times [waveform::column $data i(vdd)] [lindex $edges 1] [lindex $edges end]]
    set rate [expr {1e-6 / [waveform::period $edges 1]}]
    set supply [expr {-$current * 1e6}]

    set figures [dict create]
    dict set figures rate_mhz $rate
    dict set figures gate_peak_v [waveform::maximum $times [waveform::column $data v(xdut.vmem)] $on $off]
    dict set figures supply_ua $supply
    dict set figures first_spike_us [expr {([lindex $edges 0] - $on) * 1e6}]
    dict set figures energy_pj [expr {$supply * [full_swing $data] / $rate}]
    return $figures
}

# with no input, the spikes in the window and the supply current over its last microsecond, after the wake
proc measure::zero_input {data windows} {
    lassign [window $windows zero] on off
    if {$off - $on < 2e-6} {
        error "measure: the zero-input window of [expr {($off - $on) * 1e6}] us is shorter than 2 us"
    }
    set times [waveform::column $data time]
    set current [waveform::mean $times [waveform::column $data i(vdd)] [expr {$off - 1e-6}] $off]

    set figures [dict create]
    dict set figures spikes [llength [edges $data $on $off]]
    dict set figures gate_peak_v [waveform::maximum $times [waveform::column $data v(xdut.vmem)] $on $off]
    dict set figures supply_ua [expr {-$current * 1e6}]
    return $figures
}

proc measure::core {data windows} {
    lassign [window $windows release] from to
    set edges [edges $data $from $to]
    if {[llength $edges] < 4} {
        error "measure: [llength $edges] spikes after release"
    }
    return [dict create rate_mhz [expr {1e-6 / [waveform::period $edges 1]}]]
}

proc measure::rewake {data windows} {
    set worst 0.0
    set count 0
    dict for {name span} $windows {
        if {![string match wake* $name]} {
            continue
        }
        lassign $span on off
        set edges [edges $data $on $off]
        if {[llength $edges] == 0} {
            error "measure: no spike in window $name"
        }
        set worst [expr {max($worst, ([lindex $edges 0] - $on) * 1e6)}]
        incr count
    }
    if {$count == 0} {
        error "measure: the log names no wake window"
    }
    return [dict create first_spike_us $worst]
}

# spikes once the input has stopped, and the leak that the held membrane draws over the last 5 us
proc measure::silence {data windows} {
    lassign [window $windows input] on stop
    lassign [window $windows silence] stop end
    set times [waveform::column $data time]
    if {[llength [edges $data $on $stop]] < 4} {
        error "measure: fewer than four spikes before the input stopped"
    }

    set after [edges $data $stop $end]
    set last 0.0
    if {[llength $after] > 0} {
        set last [expr {([lindex $after end] - $stop) * 1e6}]
    }
    set leak [waveform::mean $times [waveform::column $data i(vmid)] [expr {$end - 5e-6}] $end]

    set figures [dict create]
    dict set figures spikes_after_stop [llength $after]
    dict set figures last_spike_after_stop_us $last
    dict set figures runt_pulses [runts $data [lindex $times 0] [lindex $times end]]
    dict set figures leak_na [expr {-$leak * 1e9}]
    return $figures
}

# spike pulses that begin after the supply ramp and before en or within 10 ns of it, and the first spike after those
proc measure::powerup {data windows} {
    lassign [window $windows early] start early
    lassign [window $windows wake] on off
    set full [full_swing $data]
    set times [waveform::column $data time]
    set spike [waveform::column $data v(spike)]
    set later [edges $data $early $off]
    if {[llength $later] == 0} {
        error "measure: no spike after the wake"
    }
    set begun [waveform::crossings $times $spike [expr {0.1 * $full}] rise $start $early]
    return [dict create early_spikes [llength $begun] first_spike_us [expr {([lindex $later 0] - $on) * 1e6}]]
}

# every step's spike pulses against the median width of the reference run, which fires steadily
proc measure::race {data directory} {
    set channel [open [file join $directory run.log] r]
    set text [read $channel]
    close $channel
    set steps {}
    foreach line [split $text "\n"] {
        if {[regexp {^step\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> kind index offset]} {
            if {$kind ni {sleep range} || ![string is integer -strict $index] || ![string is double -strict $offset]} {
                error "measure: bad step line '$line'"
            }
            lappend steps $kind $index
        }
    }
    foreach kind {sleep range} {
        set count [llength [lsearch -all -exact $steps $kind]]
        if {$count != $measure::race_steps} {
            error "measure: $count $kind steps in the log, $measure::race_steps expected"
        }
    }

    set full [full_swing $data]
    set pulses [waveform::pulses [waveform::column $data time] [waveform::column $data v(spike)] $full]
    if {[llength $pulses] < 2} {
        error "measure: [llength $pulses] spike pulses in the reference run"
    }
    set typical [waveform::median [lmap pulse $pulses {lindex $pulse 3}]]

    set runts 0
    foreach {kind index} $steps {
        set step [waveform::read [file join $directory race_${kind}_$index.data]]
        set times [waveform::column $step time]
        set found [waveform::pulses $times [waveform::column $step v(spike)] $full]
        incr runts [waveform::runts $found $full $typical]
    }
    return [dict create runt_pulses $runts]
}

proc measure::run {bench directory} {
    if {![dict exists $measure::failing $bench]} {
        error "measure: unknown bench $bench"
    }
    set data [waveform::read [file join $directory $bench.data]]
    if {$bench eq "race"} {
        return [race $data $directory]
    }
    set windows [windows [file join $directory run.log]]
    return [$bench $data $windows]
}

proc measure::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: measure.tcl BENCH \[DIRECTORY\]"
        return 2
    }
    lassign $arguments bench directory
    if {$directory eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            puts stderr "measure: no directory given and SIGNOFF_DIR unset"
            return 2
        }
        set directory $::env(SIGNOFF_DIR)
    }
    if {[catch {run $bench $directory} figures]} {
        puts stderr $figures
        if {[dict exists $measure::failing $bench]} {
            dict for {name value} [dict get $measure::failing $bench] {
                puts "$name = $value"
            }
        }
        return 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [measure::main $argv]
}
