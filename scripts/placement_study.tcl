# transient of the plain cell body with the capacitance on vout or on vclamp instead of vmem
# usage: tclsh scripts/placement_study.tcl [corner]

set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
set supply [dict get {tt 1.8 ss 1.62 ff 1.98} $corner]
set temperature [dict get {tt 27 ss 0 ff 85} $corner]
set library $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set work [file join build study $corner placement]
file mkdir $work

# node, range, its capacitance, capacitance on vmem, input current, gates of M_T and M_R
set cases {}
foreach node {vout vclamp} {
    foreach {range capacitance} {fast 105f slow 1.4p} {
        foreach current {0.1u 1u 2u} {
            lappend cases [list $node $range $capacitance - $current vout vclamp]
        }
    }
}
foreach capacitance {26f 420f} {
    lappend cases [list vout fast $capacitance - 1u vout vclamp]
}
foreach current {0.1u 1u 2u} {
    lappend cases [list vout bank 105f 1.3p $current vout vclamp]
}
foreach node {vout vclamp} {
    foreach {gate_t gate_r} {vout vout vout vddv vddv vclamp vddv vout vddv vddv} {
        lappend cases [list $node fast 105f - 1u $gate_t $gate_r]
    }
}

proc deck {library corner temperature supply node capacitance gate current gate_t gate_r data} {
    set bank [expr {$gate eq "-" ? "" : "cbank vmem 0 $gate"}]
    return [subst -nocommands {plain cell body with the capacitance on $node
.lib $library $corner
.temp $temperature
vsupply vddv 0 $supply
isyn vddv vmem pwl(0 0 10n $current)
cplace $node 0 $capacitance
$bank
xn vddv vmem vout 0 sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.2 as=2.2 pd=16 ps=16
xt vout $gate_t vclamp 0 sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.6 ps=6.6
xr vclamp $gate_r 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.63 ad=0.12 as=0.12 pd=1.4 ps=1.4
xc vmem vclamp 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.84 ad=0.12 as=0.12 pd=1.4 ps=1.4
cschmitt vout 0 8f
.control
set num_threads=1
set wr_singlescale
save v(vout)
tran 1n 40u 0 2n
wrdata $data v(vout)
.endc
.end
}]
}

# swing and period of vout over the last half of the run
proc settle {data} {
    set channel [open $data r]
    set samples {}
    while {[gets $channel line] >= 0} {
        lassign $line time value
        if {[string is double -strict $time] && $time >= 20e-6} {
            lappend samples $time $value
        }
    }
    close $channel
    if {[llength $samples] < 100} {
        error "$data: too few samples"
    }

    set values [dict values $samples]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set middle [expr {($low + $high) / 2}]
    set band [expr {($high - $low) / 4}]

    # rising crossings of the middle with a quarter-swing hysteresis
    set rises {}
    set armed 0
    foreach {time value} $samples {
        if {$value < $middle - $band} {
            set armed 1
        } elseif {$armed && $value > $middle} {
            lappend rises $time
            set armed 0
        }
    }

    set swing [expr {($high - $low) * 1e3}]
    if {$swing < 10 || [llength $rises] < 3} {
        return [list $swing none]
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    return [list $swing [format %.3g [expr {$period * 1e9}]]]
}

puts [format "%-7s %-6s %-7s %-7s %-6s %-7s %-7s %-9s %s" node range c_node c_vmem i_syn gate_t gate_r swing_mv period_ns]
foreach case $cases {
    lassign $case node range capacitance gate current gate_t gate_r
    set name [join $case _]
    set path [file join $work $name.sp]
    set data [file join $work $name.data]
    set channel [open $path w]
    puts $channel [deck $library $corner $temperature $supply $node $capacitance $gate $current $gate_t $gate_r [file normalize $data]]
    close $channel
    file delete $data
    catch {exec ngspice -b $path 2>@1} log
    if {![file exists $data]} {
        error "$name: ngspice wrote no data\n$log"
    }

    lassign [settle $data] swing period
    puts [format "%-7s %-6s %-7s %-7s %-6s %-7s %-7s %-9.2f %s" $node $range $capacitance $gate $current $gate_t $gate_r $swing $period]
}
