package require json

namespace eval datasheet {}

set datasheet::configurations {aucspikecell core loop}

# where each bench's figures come from
set datasheet::sources {
    wake extracted ranges extracted tracking extracted rewake extracted sleep extracted
    stress extracted silence extracted race extracted powerup extracted typical extracted
    reference schematic loop schematic core extracted vmem extracted
    model model selftest_sim RTL selftest_flow {routed layout}
}

# the locked rows keep the specification's text, so the state that a wake row starts from is added here
set datasheet::settings {
    wake_time "waking from the DC point of sleep with the input on"
}

proc datasheet::read_text {path} {
    if {![file readable $path]} {
        error "datasheet: no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the [[spec]] tables of a configuration and its includes, each a dict of its keys
proc datasheet::rows {path} {
    set rows {}
    set inside 0
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"$} $line -> included]} {
            lappend rows {*}[rows $included]
        } elseif {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[spec]]}}]
            if {$inside} {
                lappend rows [dict create]
            }
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            lset rows end [dict replace [lindex $rows end] $key [string trim $value {"}]]
        }
    }
    return $rows
}

# values.csv of a run as a dict of row name to a list of {where value unit}
proc datasheet::values {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the expected columns"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            # a where such as "typical, sigma/mean of 30 samples" carries a comma inside quotes
            if {![regexp {^(\w+),"([^"]*)",([^,]*),([^,]*),(\w+)$} $line -> row where value unit netlist]} {
                error "datasheet: unreadable line '$line' in $path"
            }
        } else {
            lassign $fields row where value unit netlist
        }
        if {![string is double -strict $value]} {
            error "datasheet: no number in '$line' of $path"
        }
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

proc datasheet::report {path} {
    return [json::json2dict [read_text $path]]
}

proc datasheet::number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc datasheet::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    set text [join $parts ", "]
    if {[dict exists $row unit]} {
        append text " [dict get $row unit]"
    }
    return $text
}

# the entry nearest its bound, in the row's own unit
proc datasheet::worst {row entries} {
    set best ""
    set margin Inf
    foreach entry $entries {
        set value [lindex $entry 1]
        foreach {key sign} {min 1 max -1} {
            if {![dict exists $row $key]} {
                continue
            }
            set bound [dict get $row $key]
            set distance [expr {$sign * ($value - $bound)}]
            if {$distance < $margin} {
                set margin $distance
                set best $entry
            }
        }
    }
    return $best
}

# the typical corner's value, the mean over mismatch samples, or a row's one statistic
proc datasheet::typical {entries} {
    set samples {}
    foreach entry $entries {
        lassign $entry where value
        if {$where eq "typical"} {
            return [list [number $value] typical]
        }
        if {[string match "typical sample *" $where]} {
            lappend samples $value
        }
    }
    if {[llength $samples] > 0} {
        set sum 0.0
        foreach value $samples {
            set sum [expr {$sum + $value}]
        }
        return [list [number [expr {$sum / [llength $samples]}]] "mean of [llength $samples] samples"]
    }
    if {[llength $entries] == 1} {
        return [list [number [lindex $entries 0 1]] [lindex $entries 0 0]]
    }
    error "datasheet: no typical figure among $entries"
}

proc datasheet::results {root} {
    set table {}
    foreach name $datasheet::configurations {
        set run [file join $root build signoff $name]
        set values [values [file join $run spec values.csv]]
        foreach row [rows [file join $root signoff $name.toml]] {
            set row_name [dict get $row name]
            if {![dict exists $values $row_name]} {
                error "datasheet: the run of $name has no value of $row_name"
            }
            set entries [dict get $values $row_name]
            set bench [lindex [split [dict get $row figure] .] 0]
            if {![dict exists $datasheet::sources $bench]} {
                error "datasheet: no source is known for bench $bench"
            }
            lassign [typical $entries] typical_value typical_where
            lassign [worst $row $entries] worst_where worst_value
            set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
            set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
            if {[dict exists $datasheet::settings $row_name]} {
                append about ", [dict get $datasheet::settings $row_name]"
            }
            lappend table [list $row_name $about [limit_text $row] $typical_value [number $worst_value] $worst_where \
                [dict get $datasheet::sources $bench] $name $stretch]
        }
    }
    return $table
}

# supply power over rate, from the typical bench at 1 uA in each range
proc datasheet::energy {root} {
    set result [dict create]
    foreach range {fast slow} {
        set slow [expr {$range eq "slow"}]
        set out [file join $root build datasheet energy $range]
        # the run exits non-zero while a row such as energy_per_spike is missed, so its figures are read all the same
        catch {exec signoff sim signoff/aucspikecell.toml typical --corner typical \
            --at range=$slow --at iin=1u --out $out 2>@1} log
        set line [lindex [split $log "\n"] 0]
        if {![regexp {rate_mhz=([-+0-9.eE]+)} $line -> rate] || ![regexp {supply_ua=([-+0-9.eE]+)} $line -> supply]} {
            error "datasheet: no rate or supply current in '$line'"
        }
        dict set result $range [list $rate $supply [expr {1.8 * $supply / $rate}]]
    }
    return $result
}

# rates and first spikes at the check points, from the model bench's log
proc datasheet::agreement {root corner} {
    set log [read_text [file join $root build signoff aucspikecell spec model $corner command.log]]
    set rates [regexp -all -inline -line {^model: (fast|slow) ([0-9.]+u) pin ([0-9.]+) uA macro ([0-9.]+) MHz, model ([0-9.]+) MHz$} $log]
    set firsts [regexp -all -inline -line {^model: (fast|slow) ([0-9.]+u) pin ([0-9.]+) uA first spike macro ([0-9.]+) us, model ([0-9.]+) us$} $log]
    if {[llength $rates] != 24 || [llength $firsts] != 24} {
        error "datasheet: the model log of $corner holds [expr {[llength $rates] / 6}] rates and [expr {[llength $firsts] / 6}] first spikes, not 4 of each"
    }
    set result {}
    foreach {- range current pin macro modelled} $rates {- first_range first_current - first_macro first_modelled} $firsts {
        if {$first_range ne $range || $first_current ne $current} {
            error "datasheet: the model log of $corner gives the first spike of $first_range $first_current beside the rate of $range $current"
        }
        lappend result [list $range "$pin uA" $macro $modelled $first_macro $first_modelled]
    }
    return $result
}

# the table in rtl/ as a dict of its parameters
proc datasheet::model_table {root} {
    set path [file join $root rtl aucspikecell_table.svh]
    set table [dict create]
    foreach line [split [string trim [read_text $path]] "\n"] {
        if {[string match "//*" $line]} {
            continue
        }
        if {![regexp {^localparam real (\w+) = ([-+0-9.eE]+);$} $line -> name value]} {
            error "datasheet: unreadable line '$line' in $path"
        }
        dict set table $name $value
    }
    return $table
}

proc datasheet::pending {root} {
    set rows {}
    foreach line [split [string trim [read_text [file join $root signoff pending]]] "\n"] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            lappend rows $key $reason
        }
    }
    return $rows
}

proc datasheet::write {root path} {
    set reports [dict create]
    foreach name $datasheet::configurations {
        dict set reports $name [report [file join $root build signoff $name report.json]]
    }
    set results [results $root]
    set energy [energy $root]
    set area [dict get [dict get $reports core] figures core.area_um2]

    set lines {}
    lappend lines "<!-- written by scripts/datasheet.tcl (make datasheet) from the last runs of make signoff -->"
    lappend lines "# aucspikecell" ""
    lappend lines "aucspikecell is a spiking-neuron hard macro on SKY130 at 1.8 V for the event-driven tiles of an inference accelerator. A synaptic current of 0.1 to 2 uA sunk from its input pin becomes a train of digital spikes whose rate tracks the current, in a fast range or in a slow range about nine times slower. The oscillator is a negative-resistance cell body whose loop closes through a Schmitt trigger and a latched reset pulse. The macro is power gated, sleeps at leakage and fires its first spike within 2 us of enable. A self-test block in SystemVerilog counts the spikes over a window of the tile clock and flags a rate out of range." ""
    lappend lines "## Pins" ""
    lappend lines "| Pin | Direction | Description |" "|---|---|---|"
    lappend lines "| vdd | supply | 1.62 to 1.98 V, always on |"
    lappend lines "| vss | ground | substrate and ground |"
    lappend lines "| en | input | 1 wakes the macro, 0 puts it to sleep with spike held low |"
    lappend lines "| range | input | 0 selects the fast range, 1 the slow range |"
    lappend lines "| isyn | input | synaptic current, 0.1 to 2 uA, sunk from the pin. The benches keep the sink on through sleep, which holds the pin near 0 V. A wake with no input depends on it, as told below the table |"
    lappend lines "| spike | output | one pulse for each firing, for one flip-flop clock pin and 20 fF of wire |" ""
    lappend lines "`en` and `range` are taken only between pulses, so a sleep entry or a range change never cuts a pulse. The pulse latch is held reset while the gated rail is down and for about a nanosecond after it is up, so it wakes reset, the first time after power-up as after any sleep." ""
    lappend lines "A wake with no input current is not always silent, and these cases fail. It fires once after power-up at the fast corner with the pin open or its sink off, and at the typical and fast corners when the input stops shortly before `en`, because the synaptic mirror's gate is still charging when the header releases its hold on the membrane, and the mirror's current reaches the membrane. The row zero_input_spikes holds for its own case only, and no bench of the sign-off runs these wakes." ""
    lappend lines "## Operating conditions" ""
    lappend lines "| Quantity | Range |" "|---|---|"
    lappend lines "| supply vdd | 1.62 to 1.98 V |"
    lappend lines "| temperature | 0 to 85 C |"
    lappend lines "| input current | 0.1 to 2 uA |"
    lappend lines "| trim | none, every figure is untrimmed |" ""
    lappend lines "The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Mismatch runs 30 fixed seeds at the typical corner." ""

    lappend lines "## Results" ""
    lappend lines "Every figure below comes from the last `make signoff`, which runs `signoff run` on the configuration named in the Run column (signoff [dict get [dict get $reports aucspikecell] version]). The verdicts were aucspikecell [dict get [dict get $reports aucspikecell] verdict], core [dict get [dict get $reports core] verdict] and loop [dict get [dict get $reports loop] verdict]. Extracted means the whole macro on transistors with the drawn core from its extraction and the header, the bias and the synaptic mirror from their schematics. Schematic means the blocks from their schematics alone. Typical is the figure at the typical corner, or the mean of the mismatch samples for a row run on samples alone. Worst is the figure nearest its limit over the corners and samples, and At names where it was found." ""
    lappend lines "| Row | Quantity | Limit | Typical | Worst | At | Source | Run |" "|---|---|---|---|---|---|---|---|"
    foreach result $results {
        lassign $result name about limit typical_value worst_value worst_where source run stretch
        if {$stretch} {
            continue
        }
        lappend lines "| $name | $about | $limit | $typical_value | $worst_value | $worst_where | $source | $run |"
    }
    lappend lines ""

    set rates {}
    foreach result $results {
        if {[lindex $result 0] in {rate_top rate_bottom}} {
            lappend rates [lindex $result 4]
        }
    }
    if {[llength $rates] != 2} {
        error "datasheet: the stretch rows rate_top and rate_bottom are missing"
    }
    lassign $rates top bottom
    lappend lines "The fast-range rate at 1 uA spans [number $bottom] to [number $top] MHz over the corners, a spread of [format %.2f [expr {$top / $bottom}]] against the stretch target of 2." ""

    lappend lines "## Energy and area" ""
    lappend lines "| Range | Rate at 1 uA | Supply current | Energy per spike |" "|---|---|---|---|"
    foreach range {fast slow} {
        lassign [dict get $energy $range] rate supply joules
        lappend lines [format "| %s | %.3g MHz | %.3g uA | %.3g pJ |" $range $rate $supply $joules]
    }
    lappend lines ""
    lappend lines "The energy per spike is the supply power at 1.8 V over the spike rate, from `signoff sim signoff/aucspikecell.toml typical --corner typical --at range=0|1 --at iin=1u` on the extracted core, the runs behind `make typical`. It includes the reference and the mirror, which draw their current whether the cell fires or not." ""
    lappend lines [format "The drawn core (cell body, membrane, bank and Schmitt trigger) measures %.1f um2 in `signoff run signoff/core.toml`. The header, the bias and the synaptic mirror are not drawn." $area] ""

    lappend lines "## Model" ""
    lappend lines "rtl/aucspikecell_model.sv is a real-number SystemVerilog model with the macro's pins, `isyn` being a real current in amperes. It keeps the spike period and the time from `en` to the first spike in each range at five currents into the isyn pin, near 0.1, 0.2, 0.5, 1 and 2 uA, interpolates both linearly in 1/isyn, and gives pulses of the measured width. After `en` it waits the start-up that the first-spike table gives at unlimited current, then integrates from an empty membrane. The `model` bench writes the table at each corner from runs of the header, the bias, the synaptic mirror and the extracted core wired in its own deck, fed by a cascoded sink, and each current of the table is the mean current measured into the pin over the cycles that give the period. It then runs the whole macro on transistors and the model in Icarus at 0.1, 0.3 and 1.4 uA, giving the model the current measured into the pin. rtl/aucspikecell_table.svh holds the typical corner's table from `make model`. The other benches sink the input through a plain mirror and name its reference current as the input, and at the pin's voltage that mirror sinks more than its reference, the most at 0.1 uA." ""
    lappend lines "The model's first spike is that of a wake from the DC point of sleep with the input on, the state in which the `model` bench starts the transistors. After power-up, or with the input held on through the sleep, the macro can fire earlier than the model, for the reason given under Pins." ""
    lappend lines "| Corner | Range | Pin current | Rate, transistors | Rate, model | First spike, transistors | First spike, model |" "|---|---|---|---|---|---|---|"
    foreach corner {typical slow fast} {
        foreach point [agreement $root $corner] {
            lassign $point range current macro modelled first_macro first_modelled
            lappend lines "| $corner | $range | $current | $macro MHz | $modelled MHz | $first_macro us | $first_modelled us |"
        }
    }
    lappend lines ""
    set table [model_table $root]
    lappend lines "The table in rtl/ holds these points, with a pulse width of [format %.1f [dict get $table PULSE_NS]] ns." ""
    lappend lines "| Pin current | Fast period | Slow period | Fast first spike | Slow first spike |" "|---|---|---|---|---|"
    for {set k 0} {$k < 5} {incr k} {
        lappend lines [format "| %.5g uA | %.1f ns | %.0f ns | %.3f us | %.2f us |" [expr {1e6 * [dict get $table CURRENT_$k]}] \
            [dict get $table FAST_NS_$k] [dict get $table SLOW_NS_$k] [dict get $table FAST_FIRST_US_$k] [dict get $table SLOW_FIRST_US_$k]]
    }
    lappend lines ""
    lappend lines "The rows rtl_table_agreement and rtl_table_first_spike of the results run the model with this table against the same transistor runs at the typical corner, and the row rtl_table_low_input adds 0.1 uA to the check points." ""

    lappend lines "## Curves" ""
    lappend lines {![rate against input current](rate.png)} ""
    lappend lines "The spike rate against the input current in both ranges at the three corners comes from the block runs behind the model's table in the `model` bench of `make signoff`, with the drawn core extracted. `make plots` draws it with scripts/plot.tcl." ""
    lappend lines {![wake waveform](wake.png)} ""
    lappend lines "The wake waveform (en, vddv, vmem and spike) is the `waveform` bench at the typical corner, fast range, 1 uA, drawn by scripts/plot.tcl in `make plots`." ""
    lappend lines {![core layout](core_layout.png)} ""
    lappend lines "The core's layout is drawn from the GDS of `make layout` by scripts/layout_png.py (`make layout-png`)." ""

    lappend lines "## Not met" ""
    set open [pending $root]
    if {[llength $open] == 0} {
        lappend lines "Every row and budget is met." ""
    } else {
        lappend lines "These items stand on the pending list, signoff/pending, with their best figures." ""
        lappend lines "| Item | Reason |" "|---|---|"
        foreach {key reason} $open {
            lappend lines "| $key | $reason |"
        }
        lappend lines ""
    }

    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: datasheet.tcl OUTPUT"
        exit 2
    }
    if {[catch {datasheet::write [pwd] [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
