set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# folders
if {[llength $argv] > 1} {
    fail "usage: tclsh scripts/flow.tcl ?folder?"
} elseif {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)/flow]
} else {
    set folder [file normalize build/flow]
}
set results $folder/results/sky130hd/selftest/base
set reports $folder/reports/sky130hd/selftest/base

# tools
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the flow's folder"
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {[auto_execok openroad] eq ""} {
    fail "openroad is not installed"
}

# stock flow
foreach part {results logs reports objects} {
    file delete -force $folder/$part
}
file mkdir $folder
puts stderr "flow: running the stock flow in $folder"
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$folder NUM_CORES=2 \
        </dev/null >& $folder/flow.log}]} {
    fail "the flow failed, see $folder/flow.log"
}
foreach file [list $results/6_final.odb $reports/5_route_drc.rpt] {
    if {![file exists $file]} {
        fail "the flow left no [file tail $file]"
    }
}

# openroad sessions
proc session {name script} {
    global folder
    set channel [open $folder/$name.tcl w]
    puts $channel $script
    close $channel
    if {[catch {exec openroad -no_init -threads 2 -exit $folder/$name.tcl </dev/null >& $folder/$name.log}]} {
        fail "the $name session failed, see $folder/$name.log"
    }
    set channel [open $folder/$name.log]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {text name} {
    global folder
    if {![regexp -line "^figure $name (\\S+)$" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in the session log, see $folder"
    }
    return $value
}

set env(FLOW_ODB) $results/6_final.odb
set env(FLOW_SDC) $root/flow/selftest.sdc

# routed result
set routing [session routing {
    read_db $::env(FLOW_ODB)
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] in {POWER GROUND}} continue
        set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$terms > 1 && [$net getWire] eq "NULL"} {
            puts "unrouted [$net getName]"
            incr unrouted
        }
    }
    puts "figure unrouted $unrouted"
    puts "figure antennas [check_antennas -verbose]"
}]

# the count is the detailed router's final DRC markers, nets that break the antenna rule and signal nets without wires.
set markers 0
set channel [open $reports/5_route_drc.rpt]
foreach line [split [read $channel] \n] {
    if {[string match "violation type:*" [string trim $line]]} {
        incr markers
    }
}
close $channel
set channel [open $folder/logs/sky130hd/selftest/base/5_2_route.log]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.$} [read $channel]]
close $channel
if {![llength $counts] || [lindex $counts end] != $markers} {
    fail "the router's log and its DRC report disagree"
}
set violations [expr {$markers + [figure $routing antennas] + [figure $routing unrouted]}]

# timing, one corner per session
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $env(PDK_ROOT)/sky130A/libs.tech/openlane
set corners [list \
    slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib $rules/rules.openrcx.sky130A.max.calibre \
    fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib $rules/rules.openrcx.sky130A.min.calibre]
set slacks {}
foreach {corner lib rule} $corners {
    foreach file [list $lib $rule] {
        if {![file exists $file]} {
            fail "no [file tail $file]"
        }
    }
    set env(FLOW_LIBERTY) $lib
    set env(FLOW_RULES) $rule
    set env(FLOW_SPEF) $folder/$corner.spef
    set timing [session timing_$corner {
        read_liberty $::env(FLOW_LIBERTY)
        read_db $::env(FLOW_ODB)
        if {abs([sta::unit_scale time] - 1e-9) > 1e-12} {
            error "the time unit is not 1 ns"
        }

        # the extraction rules hold no via resistance, so give each cut the kit's value.
        foreach {layer ohms} {mcon 9.3 via 4.5 via2 3.41 via3 3.41 via4 0.38} {
            [[ord::get_db_tech] findLayer $layer] setResistance $ohms
        }
        define_process_corner -ext_model_index 0 X
        extract_parasitics -ext_model_file $::env(FLOW_RULES)
        write_spef $::env(FLOW_SPEF)
        read_spef $::env(FLOW_SPEF)

        # the SDC's port delays follow the built tree. The parasitics are read again after it,
        # since the timer keeps the reduced nets from before a later set_load.
        set ::clock_tree_built 1
        source $::env(FLOW_SDC)
        set_propagated_clock [all_clocks]
        read_spef $::env(FLOW_SPEF)
        set_timing_derate -early 0.95
        set_timing_derate -late 1.05
        sta::set_recovery_removal_checks_enabled 1
        sta::set_gated_clk_checks_enabled 1

        sta::redirect_string_begin
        check_setup -verbose
        set problems [string trim [sta::redirect_string_end]]
        if {$problems ne ""} {
            error "check_setup: $problems"
        }

        # unused outputs, such as an adder's carry or a tie cell's other pin, drive no load and count as unannotated.
        sta::redirect_string_begin
        report_parasitic_annotation -report_unannotated
        set annotation [sta::redirect_string_end]
        set missing 0
        foreach line [split $annotation \n] {
            if {![regexp {^\s+(\S+)/(\S+)$} $line -> name pin]} continue
            set instance [[ord::get_db_block] findInst [string map {\\ {}} $name]]
            if {$instance eq "NULL" || [set terminal [$instance findITerm $pin]] eq "NULL"} {
                incr missing
            } elseif {[set net [$terminal getNet]] ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
                incr missing
            }
        }
        puts "figure unannotated $missing"

        report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
        report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
        foreach {check side} {setup max hold min} {
            set slack [worst_slack -$side]
            if {abs($slack) > 1e6} {
                error "no $check path is timed"
            }
            puts "figure $check $slack"
        }
    }]
    if {[figure $timing unannotated] != 0} {
        fail "nets without parasitics at the $corner corner, see $folder/timing_$corner.log"
    }
    foreach check {setup hold} {
        lappend slacks [figure $timing $check]
    }
}

puts "violations = $violations"
puts [format "worst_slack_ns = %.3f" [tcl::mathfunc::min {*}$slacks]]
