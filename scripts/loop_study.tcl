# loop gain of the plain cell body at its dc point, broken at the gate of M_C
# usage: tclsh scripts/loop_study.tcl [corner]

set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
set supply [dict get {tt 1.8 ss 1.62 ff 1.98} $corner]
set temperature [dict get {tt 27 ss 0 ff 85} $corner]
set library $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set work [file join build study $corner]
file mkdir $work

# far plate of the membrane, gate of M_T, gate of M_R
set configurations {
    {vss vout vclamp}
    {vss vout vout}
    {vss vddv vddv}
    {vout vout vclamp}
    {vclamp vout vclamp}
    {vout vddv vddv}
    {vclamp vddv vddv}
}
set ranges {fast 105f slow 1.4p}

proc deck {library corner temperature supply plate gate_t gate_r capacitance} {
    set plate [string map {vss 0} $plate]
    return [subst -nocommands {loop gain of the plain cell body
.lib $library $corner
.temp $temperature
vsupply vddv 0 $supply
isyn vddv vmem 1u
cmembrane vmem $plate $capacitance
xn vddv vmem vout 0 sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.2 as=2.2 pd=16 ps=16
xt vout $gate_t vclamp 0 sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.6 ps=6.6
xr vclamp $gate_r 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.63 ad=0.12 as=0.12 pd=1.4 ps=1.4
xc vmem gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.84 ad=0.12 as=0.12 pd=1.4 ps=1.4
xreplica 0 vclamp 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.84 ad=0.12 as=0.12 pd=1.4 ps=1.4
cschmitt vout 0 8f
lbreak vclamp gate 1e9
vinject inject 0 dc 0 ac 1
cinject inject gate 1
.control
set num_threads=1
op
print v(vmem) v(vout)
ac dec 50 1 10g
let loop = -v(vclamp) / v(gate)
let phase = cph(loop) * 180 / pi
let magnitude = mag(loop)
meas ac f180 when phase=-180 fall=1
meas ac g180 find magnitude at=f180
.endc
.end
}]
}

puts [format "%-8s %-8s %-8s %-6s %-8s %-8s %-10s %s" plate gate_t gate_r range vmem_v vout_v f180_hz loop_gain_180]
foreach configuration $configurations {
    lassign $configuration plate gate_t gate_r
    foreach {range capacitance} $ranges {
        set name [join [list $plate $gate_t $gate_r $range] _]
        set path [file join $work $name.sp]
        set channel [open $path w]
        puts $channel [deck $library $corner $temperature $supply $plate $gate_t $gate_r $capacitance]
        close $channel
        catch {exec ngspice -b $path 2>@1} log

        set values [dict create vmem - vout - f180 none g180 none]
        foreach line [split $log "\n"] {
            if {[regexp {^v\((vmem|vout)\)\s*=\s*(\S+)} $line -> node value]} {
                dict set values $node [format %.3f $value]
            }
            if {[regexp {^(f180|g180)\s*=\s*(\S+)} $line -> key value]} {
                dict set values $key [format %.3g $value]
            }
        }
        puts [format "%-8s %-8s %-8s %-6s %-8s %-8s %-10s %s" $plate $gate_t $gate_r $range \
            [dict get $values vmem] [dict get $values vout] [dict get $values f180] [dict get $values g180]]
    }
}
