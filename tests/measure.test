package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

# pulse train on a 1.8 V swing with 2 ns edges
proc train {period width count {start 100e-9} {full 1.8}} {
    set times [list [expr {max(0.0, $start - 10e-9)}]]
    set values {0.0}
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$start + $k * $period}]
        lappend times $rise [expr {$rise + 2e-9}] [expr {$rise + $width}] [expr {$rise + $width + 2e-9}]
        lappend values 0.0 $full $full 0.0
    }
    lappend times [expr {$start + $count * $period}]
    lappend values 0.0
    return [list $times $values]
}

proc write_case {directory name columns windows} {
    file mkdir $directory
    set names [dict keys $columns]
    set channel [open [file join $directory $name.data] w]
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
    write_windows $directory $windows
}

proc write_windows {directory windows} {
    set channel [open [file join $directory run.log] w]
    foreach {window from to} $windows {
        puts $channel "window $window $from $to"
    }
    close $channel
}

# membrane of a train: charged to 1 V at each rise, at empty mV when each pulse has ended
proc membrane {count {empty 20} {flat {}}} {
    set values {0.0}
    for {set k 0} {$k < $count} {incr k} {
        set peak [expr {$k in $flat ? 0.0 : 1.0}]
        lappend values $peak [expr {0.5 * $peak}] [expr {$empty * 1e-3}] 0.0
    }
    lappend values 0.0
    return $values
}

proc constant {times value} {
    return [lrepeat [llength $times] $value]
}

# self-test outputs through dac bridges, done rising at a given time
proc selftest_columns {times done_at fault count {full 1.8}} {
    set columns [dict create]
    set done {}
    foreach t $times {
        lappend done [expr {$t >= $done_at ? $full : 0.0}]
    }
    dict set columns v(done) $done
    dict set columns v(fault) [constant $times [expr {$fault * $full}]]
    for {set bit 0} {$bit < 10} {incr bit} {
        dict set columns v(count$bit) [constant $times [expr {(($count >> $bit) & 1) * $full}]]
    }
    return $columns
}

test crossing-rise {a rising crossing is placed on the rising edge} -body {
    lassign [train 100e-9 30e-9 1] times values
    format %.3g [lindex [waveform::crossings $times $values 0.9 rise] 0]
} -result 1.01e-07

test crossing-fall {a falling crossing is placed on the falling edge} -body {
    lassign [train 100e-9 30e-9 1] times values
    format %.3g [lindex [waveform::crossings $times $values 0.9 fall] 0]
} -result 1.31e-07

test period-known {the mean period of a 100 ns train} -body {
    lassign [train 100e-9 30e-9 6] times values
    format %.4g [waveform::period [waveform::crossings $times $values 0.9 rise] 1]
} -result 1e-07

test period-too-few {two edges after the skipped one are needed} -body {
    waveform::period {1e-9 2e-9} 1
} -returnCodes error -match glob -result {*give no period}

test oscillates-steady {a steady train oscillates} -body {
    waveform::oscillates {100e-9 200e-9 300e-9 400e-9}
} -result 1

test oscillates-dying {a train that slows down by half does not} -body {
    waveform::oscillates {100e-9 200e-9 400e-9}
} -result 0

test oscillates-two-edges {two edges are not an oscillation} -body {
    waveform::oscillates {100e-9 200e-9}
} -result 0

test runts-narrow-last {a narrow pulse after full ones is a runt} -body {
    waveform::runts {{0 1 1.8 20e-9} {0 1 1.8 20e-9} {0 1 1.8 20e-9} {0 1 1.8 5e-9}} 1.8
} -result 1

test runts-narrow-first {a narrow pulse before full ones is a runt} -body {
    waveform::runts {{0 1 1.8 5e-9} {0 1 1.8 20e-9} {0 1 1.8 20e-9} {0 1 1.8 20e-9}} 1.8
} -result 1

test runts-low {a pulse short of the swing is a runt} -body {
    waveform::runts {{0 1 1.8 20e-9} {0 1 1.2 20e-9} {0 1 1.8 20e-9}} 1.8
} -result 1

test pulses-partial {a partial rise is found as a pulse of no width} -body {
    set times {0 10e-9 20e-9 30e-9 40e-9 50e-9 60e-9}
    set values {0 1.8 1.8 0 0.6 0 0}
    set found [waveform::pulses $times $values 1.8]
    list [llength $found] [waveform::runts $found 1.8]
} -result {2 1}

test mean-known {the mean of a ramp from 0 to 2 is 1} -body {
    format %.6g [waveform::mean {0 1 2} {0 1 2} 0 2]
} -result 1

test mean-window {the window picks the part of the ramp} -body {
    format %.6g [waveform::mean {0 1 2} {0 1 2} 1 2]
} -result 1.5

test mean-uncovered {a window beyond the data fails} -body {
    waveform::mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*cover only*}

test read-missing {a missing data file fails} -body {
    waveform::read [file join $cases none.data]
} -returnCodes error -match glob -result {*no data file*}

test read-garbled {a value that is no number fails} -body {
    waveform::read [file join $cases garbled.data]
} -returnCodes error -match glob -result {*'oops'*}

test read-short-row {a row with a value missing fails} -body {
    waveform::read [file join $cases short_row.data]
} -returnCodes error -match glob -result {*has 2 values*}

test read-backwards {time running backwards fails} -body {
    waveform::read [file join $cases backwards.data]
} -returnCodes error -match glob -result {*backwards*}

test column-missing {a missing column fails} -body {
    waveform::column [waveform::read [file join $cases no_spike.data]] v(spike)
} -returnCodes error -match glob -result {*no column v(spike)*}

test window-cut {a window line cut short is not read as a window} -body {
    measure::window [measure::windows [file join $cases cut_window.log]] wake
} -returnCodes error -match glob -result {*no window wake*}

test wake-known {wake figures of a 125 ns train that starts 300 ns after enable} -body {
    set directory [makeDirectory wake_known]
    lassign [train 125e-9 10e-9 12 500e-9] times spike
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike i(vdd) [constant $times -12e-6]]
    set columns [dict merge $columns [selftest_columns $times 1.5e-6 0 6]]
    write_case $directory wake $columns {wake 200e-9 2e-6 zero 2.1e-6 2.2e-6}
    set figures [measure::run wake $directory]
    list [format %.3g [dict get $figures first_spike_us]] [format %.3g [dict get $figures rate_mhz]] \
        [format %.3g [dict get $figures supply_ua]] [dict get $figures zero_input_spikes] [dict get $figures runt_pulses] \
        [dict get $figures selftest_pass] [dict get $figures selftest_count]
} -cleanup {
    removeDirectory wake_known
} -result {0.301 8 12 0 0 1 6}

test wake-selftest-fault {a self-test that raised fault does not pass} -body {
    set directory [makeDirectory wake_fault]
    lassign [train 125e-9 10e-9 12 500e-9] times spike
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike i(vdd) [constant $times -12e-6]]
    set columns [dict merge $columns [selftest_columns $times 1.5e-6 1 1]]
    write_case $directory wake $columns {wake 200e-9 2e-6 zero 2.1e-6 2.2e-6}
    set figures [measure::run wake $directory]
    list [dict get $figures selftest_pass] [dict get $figures selftest_count]
} -cleanup {
    removeDirectory wake_fault
} -result {0 1}

test wake-selftest-late {done after the sleep entry does not pass} -body {
    set directory [makeDirectory wake_late]
    lassign [train 125e-9 10e-9 12 500e-9] times spike
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike i(vdd) [constant $times -12e-6]]
    set columns [dict merge $columns [selftest_columns $times 2.05e-6 0 8]]
    write_case $directory wake $columns {wake 200e-9 2e-6 zero 2.1e-6 2.2e-6}
    dict get [measure::run wake $directory] selftest_pass
} -cleanup {
    removeDirectory wake_late
} -result 0

test wake-cut-pulse {a pulse cut to a fifth of the width counts as a runt} -body {
    set directory [makeDirectory wake_cut]
    lassign [train 125e-9 20e-9 12 500e-9] times spike
    lset spike end-2 0.0
    lset times end-2 [expr {[lindex $times end-4] + 4e-9}]
    lset times end-1 [expr {[lindex $times end-4] + 6e-9}]
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike i(vdd) [constant $times -12e-6]]
    set columns [dict merge $columns [selftest_columns $times 1.5e-6 0 6]]
    write_case $directory wake $columns {wake 200e-9 2e-6 zero 2.1e-6 2.2e-6}
    dict get [measure::run wake $directory] runt_pulses
} -cleanup {
    removeDirectory wake_cut
} -result 1

test ranges-ratio {the period ratio takes slow over fast, not the inverse} -body {
    set directory [makeDirectory ranges_ratio]
    lassign [train 100e-9 10e-9 8 100e-9] fast_times fast_spike
    lassign [train 1e-6 10e-9 5 1e-6] slow_times slow_spike
    set times [concat $fast_times $slow_times]
    set spike [concat $fast_spike $slow_spike]
    set vmem [concat [membrane 8] [membrane 5]]
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike v(xdut.vmem) $vmem v(xdut.fire) $spike]
    write_case $directory ranges $columns {fast_1u 0 0.95e-6 slow_1u 0.95e-6 6e-6 fast_2u 0 0.95e-6 slow_2u 0.95e-6 6e-6 fast_0.1u 0 0.95e-6 slow_0.1u 0.95e-6 6e-6}
    set figures [measure::run ranges $directory]
    list [format %.3g [dict get $figures period_ratio]] [dict get $figures fast_oscillates] \
        [dict get $figures slow_oscillates] [format %.3g [dict get $figures fast_rate_mhz]] \
        [format %.3g [dict get $figures vmem_after_pulse_mv]] [dict get $figures extra_pulses]
} -cleanup {
    removeDirectory ranges_ratio
} -result {10 1 1 10 20 0}

test ranges-extra {a pulse with no charge before it is extra, and the fullest membrane after a pulse is reported} -body {
    set directory [makeDirectory ranges_extra]
    lassign [train 100e-9 10e-9 8 100e-9] fast_times fast_spike
    lassign [train 1e-6 10e-9 5 1e-6] slow_times slow_spike
    set times [concat $fast_times $slow_times]
    set spike [concat $fast_spike $slow_spike]
    set vmem [concat [membrane 8 20 {4}] [membrane 5 80]]
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike v(xdut.vmem) $vmem v(xdut.fire) $spike]
    write_case $directory ranges $columns {fast_1u 0 0.95e-6 slow_1u 0.95e-6 6e-6 fast_2u 0 0.95e-6 slow_2u 0.95e-6 6e-6 fast_0.1u 0 0.95e-6 slow_0.1u 0.95e-6 6e-6}
    set figures [measure::run ranges $directory]
    list [format %.3g [dict get $figures vmem_after_pulse_mv]] [dict get $figures extra_pulses]
} -cleanup {
    removeDirectory ranges_extra
} -result {80 2}

test ranges-silent {a silent phase makes its range fail to oscillate} -body {
    set directory [makeDirectory ranges_silent]
    lassign [train 100e-9 10e-9 8 100e-9] times spike
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike v(xdut.vmem) [membrane 8] v(xdut.fire) $spike]
    write_case $directory ranges $columns {fast_1u 0 0.95e-6 slow_1u 0 0.95e-6 fast_2u 0 0.95e-6 slow_2u 0 0.95e-6 fast_0.1u 0 0.95e-6 slow_0.1u 0.95e-6 0.99e-6}
    set figures [measure::run ranges $directory]
    list [dict get $figures fast_oscillates] [dict get $figures slow_oscillates] [dict get $figures extra_pulses]
} -cleanup {
    removeDirectory ranges_silent
} -result {1 0 0}

test ranges-short {a counted run of fewer than five firings fails the extra-pulse count} -body {
    set directory [makeDirectory ranges_short]
    lassign [train 100e-9 10e-9 8 100e-9] times spike
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike v(xdut.vmem) [membrane 8] v(xdut.fire) $spike]
    write_case $directory ranges $columns {fast_1u 0 0.95e-6 slow_1u 0 0.35e-6 fast_2u 0 0.95e-6 slow_2u 0 0.95e-6 fast_0.1u 0 0.95e-6 slow_0.1u 0 0.95e-6}
    set figures [measure::run ranges $directory]
    dict get $figures extra_pulses
} -cleanup {
    removeDirectory ranges_short
} -result 999

test tracking-span {the smaller span of the two ranges is reported} -body {
    set directory [makeDirectory tracking_span]
    lassign [train 1e-6 10e-9 5 0] a_times a_spike
    lassign [train 60e-9 10e-9 6 6e-6] b_times b_spike
    lassign [train 12e-6 10e-9 4 7e-6] c_times c_spike
    lassign [train 1e-6 10e-9 5 60e-6] d_times d_spike
    set times [concat $a_times $b_times $c_times $d_times]
    set spike [concat $a_spike $b_spike $c_spike $d_spike]
    set vmem [constant $times 1.1]
    lset vmem 5 1.3
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike v(xdut.vmem) $vmem v(isyn) [constant $times 0.6]]
    write_case $directory tracking $columns {fast_0.1u 0 5.9e-6 fast_2u 5.9e-6 6.9e-6 slow_0.1u 6.9e-6 59e-6 slow_2u 59e-6 66e-6}
    set figures [measure::run tracking $directory]
    list [format %.3g [dict get $figures span_min]] [format %.3g [dict get $figures gate_headroom_mv]]
} -cleanup {
    removeDirectory tracking_span
} -result {12 500}

test tracking-pin {the lowest isyn voltage at 2 uA, each window after its first 100 ns} -body {
    set directory [makeDirectory tracking_pin]
    file copy [file join $cases tracking_pin.data] [file join $directory tracking.data]
    write_windows $directory {fast_2u 0 1e-6 fast_0.1u 1e-6 2e-6 slow_0.1u 2e-6 3e-6 slow_2u 3e-6 4e-6}
    format %.3g [dict get [measure::run tracking $directory] isyn_pin_v]
} -cleanup {
    removeDirectory tracking_pin
} -result 0.55

test tracking-pin-missing {a run that saved no isyn voltage fails} -body {
    set directory [makeDirectory tracking_no_pin]
    lassign [train 200e-9 10e-9 4 100e-9] times spike
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike v(xdut.vmem) [constant $times 1.0]]
    write_case $directory tracking $columns {fast_2u 0 1e-6 fast_0.1u 0 1e-6 slow_0.1u 0 1e-6 slow_2u 0 1e-6}
    measure::run tracking $directory
} -cleanup {
    removeDirectory tracking_no_pin
} -returnCodes error -match glob -result {*no column v(isyn)*}

test rewake-worst {the latest first spike of all wakes is reported} -body {
    set directory [makeDirectory rewake_worst]
    lassign [train 100e-9 10e-9 3 1.3e-6] a_times a_spike
    lassign [train 100e-9 10e-9 3 3.5e-6] b_times b_spike
    set times [concat $a_times $b_times]
    set spike [concat $a_spike $b_spike]
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike]
    write_case $directory rewake $columns {wake_10ns 1e-6 2e-6 wake_100ns 2e-6 4e-6}
    format %.3g [dict get [measure::run rewake $directory] first_spike_us]
} -cleanup {
    removeDirectory rewake_worst
} -result 1.5

test rewake-silent {a wake with no spike fails} -body {
    set directory [makeDirectory rewake_silent]
    lassign [train 100e-9 10e-9 3 1.3e-6] times spike
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike]
    write_case $directory rewake $columns {wake_10ns 1e-6 2e-6 wake_100ns 2e-6 4e-6}
    measure::run rewake $directory
} -cleanup {
    removeDirectory rewake_silent
} -returnCodes error -match glob -result {*no spike in window wake_100ns*}

test core-rate {the core's rate is one over its mean period, not the inverse} -body {
    set directory [makeDirectory core_rate]
    lassign [train 125e-9 10e-9 10 200e-9] times spike
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike]
    write_case $directory core $columns {release 100e-9 1.6e-6}
    format %.3g [dict get [measure::run core $directory] rate_mhz]
} -cleanup {
    removeDirectory core_rate
} -result 8

test core-too-few {three spikes after release give no rate} -body {
    set directory [makeDirectory core_few]
    lassign [train 125e-9 10e-9 3 200e-9] times spike
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike]
    write_case $directory core $columns {release 100e-9 1.6e-6}
    measure::run core $directory
} -cleanup {
    removeDirectory core_few
} -returnCodes error -match glob -result {*3 spikes after release*}

test typical-energy {supply power over the rate, at the run's own supply} -body {
    set result {}
    foreach full {1.8 1.98} {
        set directory [makeDirectory typical_energy]
        lassign [train 125e-9 10e-9 12 500e-9 $full] times spike
        set columns [dict create time $times v(vdd) [constant $times $full] v(spike) $spike \
            i(vdd) [constant $times -12e-6] v(xdut.vmem) [constant $times 1.2]]
        write_case $directory typical $columns {wake 200e-9 2e-6}
        set figures [measure::run typical $directory]
        lappend result [format %.3g [dict get $figures rate_mhz]] [format %.3g [dict get $figures energy_pj]]
        removeDirectory typical_energy
    }
    set result
} -result {8 2.7 8 2.97}

test typical-few {three spikes after wake give no rate} -body {
    set directory [makeDirectory typical_few]
    lassign [train 125e-9 10e-9 3 500e-9] times spike
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike \
        i(vdd) [constant $times -12e-6] v(xdut.vmem) [constant $times 1.2]]
    write_case $directory typical $columns {wake 200e-9 2e-6}
    measure::run typical $directory
} -cleanup {
    removeDirectory typical_few
} -returnCodes error -match glob -result {*3 spikes after wake*}

test typical-zero {with no input the spikes in the window are counted, and the supply taken over its last microsecond} -body {
    set directory [makeDirectory typical_zero]
    set times {0.0 100e-9 2.0e-6 2.1e-6 3.1e-6}
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) [constant $times 0.0] \
        i(vdd) {0.0 -20e-6 -20e-6 -5e-6 -5e-6} v(xdut.vmem) [constant $times 0.1]]
    write_case $directory typical $columns {zero 100e-9 3.1e-6}
    set figures [measure::run typical $directory]
    list [dict get $figures spikes] [format %.3g [dict get $figures supply_ua]] [dict exists $figures rate_mhz]
} -cleanup {
    removeDirectory typical_zero
} -result {0 5 0}

test typical-zero-spike {a spike in the zero-input window is counted} -body {
    set directory [makeDirectory typical_zero_spike]
    lassign [train 1e-6 10e-9 1 1.5e-6] times spike
    lappend times 3.1e-6
    lappend spike 0.0
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike \
        i(vdd) [constant $times -5e-6] v(xdut.vmem) [constant $times 0.1]]
    write_case $directory typical $columns {zero 100e-9 3.1e-6}
    dict get [measure::run typical $directory] spikes
} -cleanup {
    removeDirectory typical_zero_spike
} -result 1

test typical-zero-short {a zero-input window shorter than 2 us fails} -body {
    set directory [makeDirectory typical_zero_short]
    set times {0.0 100e-9 1.1e-6}
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) [constant $times 0.0] \
        i(vdd) [constant $times -5e-6] v(xdut.vmem) [constant $times 0.1]]
    write_case $directory typical $columns {zero 100e-9 1.1e-6}
    measure::run typical $directory
} -cleanup {
    removeDirectory typical_zero_short
} -returnCodes error -match glob -result {*shorter than 2 us*}

test main-failing-typical {a typical run that cannot be measured fails the energy too} -body {
    set directory [makeDirectory main_failing_typical]
    list [measure::main [list typical $directory]]
} -cleanup {
    removeDirectory main_failing_typical
} -result 1 -output "rate_mhz = 0\ngate_peak_v = 999\nsupply_ua = 999\nfirst_spike_us = 999\nenergy_pj = 999\n" -errorOutput {*} -match glob

test main-failing-values {a bench that cannot be measured prints failing values and exits 1} -body {
    set directory [makeDirectory main_failing]
    list [measure::main [list wake $directory]]
} -cleanup {
    removeDirectory main_failing
} -result 1 -output "first_spike_us = 999\nrate_mhz = 0\nsupply_ua = 999\nzero_input_spikes = 999\nrunt_pulses = 999\nselftest_pass = 0\nselftest_count = 0\n" -errorOutput {*} -match glob

test main-failing-pin {a tracking run that cannot be measured fails the pin's row too} -body {
    set directory [makeDirectory main_failing_pin]
    list [measure::main [list tracking $directory]]
} -cleanup {
    removeDirectory main_failing_pin
} -result 1 -output "span_min = 0\ngate_headroom_mv = -999\nisyn_pin_v = 0\n" -errorOutput {*} -match glob

# spikes before and after the input stops at 2.1 us, and the held membrane's current
proc silence_case {directory after leak {count 12}} {
    lassign [train 125e-9 20e-9 $count 200e-9] times spike
    foreach at $after {
        lappend times [expr {$at - 1e-9}] $at [expr {$at + 2e-9}] [expr {$at + 20e-9}] [expr {$at + 22e-9}] [expr {$at + 30e-9}]
        lappend spike 0.0 0.0 1.8 1.8 0.0 0.0
    }
    lappend times 62.1e-6
    lappend spike 0.0
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike \
        v(xdut.vmem) [constant $times 0.3] i(vmid) [constant $times $leak]]
    write_case $directory silence $columns {input 0.1e-6 2.1e-6 silence 2.1e-6 62.1e-6}
}

test silence-known {one spike 1 us after the stop, and 5 nA drawn from the held membrane} -body {
    set directory [makeDirectory silence_known]
    silence_case $directory {3.1e-6} -5e-9
    set figures [measure::run silence $directory]
    list [dict get $figures spikes_after_stop] [format %.3g [dict get $figures last_spike_after_stop_us]] \
        [dict get $figures runt_pulses] [format %.3g [dict get $figures leak_na]]
} -cleanup {
    removeDirectory silence_known
} -result {1 1 0 5}

test silence-latest {the later of two spikes after the stop is reported, in either order of size} -body {
    set directory [makeDirectory silence_latest]
    silence_case $directory {2.6e-6 8.1e-6} -3e-9
    set figures [measure::run silence $directory]
    list [dict get $figures spikes_after_stop] [format %.3g [dict get $figures last_spike_after_stop_us]]
} -cleanup {
    removeDirectory silence_latest
} -result {2 6}

test silence-quiet {no spike after the stop gives zero for both} -body {
    set directory [makeDirectory silence_quiet]
    silence_case $directory {} -4e-9
    set figures [measure::run silence $directory]
    list [dict get $figures spikes_after_stop] [dict get $figures last_spike_after_stop_us]
} -cleanup {
    removeDirectory silence_quiet
} -result {0 0.0}

test silence-sign {current flowing out of the membrane into the bench reads as a negative leak} -body {
    set directory [makeDirectory silence_sign]
    silence_case $directory {} 5e-9
    format %.3g [dict get [measure::run silence $directory] leak_na]
} -cleanup {
    removeDirectory silence_sign
} -result -5

test silence-no-input {fewer than four spikes before the stop fails} -body {
    set directory [makeDirectory silence_no_input]
    silence_case $directory {} -5e-9 3
    measure::run silence $directory
} -cleanup {
    removeDirectory silence_no_input
} -returnCodes error -result {measure: fewer than four spikes before the input stopped}

# a reference run of four 20 ns spikes, and every step with one spike of its own width and peak
proc race_case {directory widths peaks {missing {}}} {
    lassign [train 125e-9 20e-9 4] times spike
    write_case $directory race [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike] {reference 0 1e-6}
    set channel [open [file join $directory run.log] a]
    foreach kind {sleep range} {
        for {set step 0} {$step < 41} {incr step} {
            if {"$kind $step" eq $missing} {
                continue
            }
            set width 20e-9
            set peak 1.8
            if {[dict exists $widths "$kind $step"]} {
                set width [dict get $widths "$kind $step"]
            }
            if {[dict exists $peaks "$kind $step"]} {
                set peak [dict get $peaks "$kind $step"]
            }
            set times [list 0 100e-9 102e-9 [expr {100e-9 + $width}] [expr {102e-9 + $width}] [expr {110e-9 + $width}]]
            set values [list 0 0 $peak $peak 0 0]
            set file [open [file join $directory race_${kind}_$step.data] w]
            puts $file " time  v(vdd)  v(spike)  v(xdut.fire)"
            foreach t $times v $values {
                puts $file [format " %.9e  1.8  %.9e  %.9e" $t $v $v]
            }
            close $file
            puts $channel "step $kind $step [expr {-3e-9 + $step * 1e-10}]"
        }
    }
    close $channel
}

test race-clean {whole spikes in every step give no runt} -body {
    set directory [makeDirectory race_clean]
    race_case $directory {} {}
    dict get [measure::run race $directory] runt_pulses
} -cleanup {
    removeDirectory race_clean
} -result 0

test race-cut {a spike cut to 6 ns and one short of the swing are counted, in either sweep} -body {
    set directory [makeDirectory race_cut]
    race_case $directory {{sleep 25} 6e-9} {{range 3} 1.2}
    dict get [measure::run race $directory] runt_pulses
} -cleanup {
    removeDirectory race_cut
} -result 2

test race-wide-step {a step wider than the reference is no runt, and the reference sets the width} -body {
    set directory [makeDirectory race_wide]
    race_case $directory {{sleep 0} 200e-9 {range 40} 11e-9} {}
    dict get [measure::run race $directory] runt_pulses
} -cleanup {
    removeDirectory race_wide
} -result 0

test race-missing-step {a sweep short of a step fails} -body {
    set directory [makeDirectory race_missing]
    race_case $directory {} {} {range 7}
    measure::run race $directory
} -cleanup {
    removeDirectory race_missing
} -returnCodes error -result {measure: 40 range steps in the log, 41 expected}

test race-missing-file {a step whose data is missing fails} -body {
    set directory [makeDirectory race_missing_file]
    race_case $directory {} {}
    file delete [file join $directory race_sleep_12.data]
    measure::run race $directory
} -cleanup {
    removeDirectory race_missing_file
} -returnCodes error -match glob -result {*race_sleep_12.data*}

# the supply ramp ends at 50 ns and en rises at 2.05 us; the train starts 0.1 us after en
proc powerup_case {directory early {count 3}} {
    set points {{0.0 0.0}}
    foreach at $early {
        foreach t [list [expr {$at - 1e-9}] $at [expr {$at + 1e-9}] [expr {$at + 13e-9}] [expr {$at + 14e-9}] [expr {$at + 20e-9}]] \
            v {0.0 0.0 1.8 1.8 0.0 0.0} {
            lappend points [list $t $v]
        }
    }
    if {$count > 0} {
        lassign [train 170e-9 13e-9 $count 2.15e-6] train_times train_spike
        foreach t $train_times v $train_spike {
            lappend points [list $t $v]
        }
    }
    lappend points {2.7e-6 0.0}
    set points [lsort -real -index 0 $points]
    set times [lmap point $points {lindex $point 0}]
    set spike [lmap point $points {lindex $point 1}]
    set columns [dict create time $times v(vdd) [constant $times 1.8] v(spike) $spike v(xdut.vmem) [constant $times 0.0]]
    write_case $directory powerup $columns {early 50e-9 2.06e-6 wake 2.05e-6 2.7e-6}
}

test powerup-known {a pulse 3.5 ns after en is early, and the train that follows sets the first spike} -body {
    set directory [makeDirectory powerup_known]
    powerup_case $directory {2.0535e-6}
    set figures [measure::run powerup $directory]
    list [dict get $figures early_spikes] [format %.3g [dict get $figures first_spike_us]]
} -cleanup {
    removeDirectory powerup_known
} -result {1 0.101}

test powerup-asleep {a pulse in the sleep before en is early too} -body {
    set directory [makeDirectory powerup_asleep]
    powerup_case $directory {1e-6}
    dict get [measure::run powerup $directory] early_spikes
} -cleanup {
    removeDirectory powerup_asleep
} -result 1

test powerup-quiet {a wake with no early pulse gives none} -body {
    set directory [makeDirectory powerup_quiet]
    powerup_case $directory {}
    dict get [measure::run powerup $directory] early_spikes
} -cleanup {
    removeDirectory powerup_quiet
} -result 0

test powerup-ramp {a pulse that begins while the supply ramps is outside the window} -body {
    set directory [makeDirectory powerup_ramp]
    powerup_case $directory {20e-9}
    dict get [measure::run powerup $directory] early_spikes
} -cleanup {
    removeDirectory powerup_ramp
} -result 0

test powerup-silent {a wake with no spike after the early window fails} -body {
    set directory [makeDirectory powerup_silent]
    powerup_case $directory {2.0535e-6} 0
    measure::run powerup $directory
} -cleanup {
    removeDirectory powerup_silent
} -returnCodes error -result {measure: no spike after the wake}

cleanupTests
