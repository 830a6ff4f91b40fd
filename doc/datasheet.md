<!-- written by scripts/datasheet.tcl (make datasheet) from the last runs of make signoff -->
# aucspikecell

aucspikecell is a spiking-neuron hard macro on SKY130 at 1.8 V for the event-driven tiles of an inference accelerator. A synaptic current of 0.1 to 2 uA sunk from its input pin becomes a train of digital spikes whose rate tracks the current, in a fast range or in a slow range about nine times slower. The oscillator is a negative-resistance cell body whose loop closes through a Schmitt trigger and a latched reset pulse. The macro is power gated, sleeps at leakage and fires its first spike within 2 us of enable. A self-test block in SystemVerilog counts the spikes over a window of the tile clock and flags a rate out of range.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, always on |
| vss | ground | substrate and ground |
| en | input | 1 wakes the macro, 0 puts it to sleep with spike held low |
| range | input | 0 selects the fast range, 1 the slow range |
| isyn | input | synaptic current, 0.1 to 2 uA, sunk from the pin. The benches keep the sink on through sleep, which holds the pin near 0 V. A wake with no input depends on it, as told below the table |
| spike | output | one pulse for each firing, for one flip-flop clock pin and 20 fF of wire |

`en` and `range` are taken only between pulses, so a sleep entry or a range change never cuts a pulse. The pulse latch is held reset while the gated rail is down and for about a nanosecond after it is up, so it wakes reset, the first time after power-up as after any sleep.

A wake with no input current is not always silent, and these cases fail. It fires once after power-up at the fast corner with the pin open or its sink off, and at the typical and fast corners when the input stops shortly before `en`, because the synaptic mirror's gate is still charging when the header releases its hold on the membrane, and the mirror's current reaches the membrane. The row zero_input_spikes holds for its own case only, and no bench of the sign-off runs these wakes.

## Operating conditions

| Quantity | Range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| input current | 0.1 to 2 uA |
| trim | none, every figure is untrimmed |

The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Mismatch runs 30 fixed seeds at the typical corner.

## Results

Every figure below comes from the last `make signoff`, which runs `signoff run` on the configuration named in the Run column (signoff 1.6c). The verdicts were aucspikecell OPEN, core OPEN and loop PASS. Extracted means the whole macro on transistors with the drawn core from its extraction and the header, the bias and the synaptic mirror from their schematics. Schematic means the blocks from their schematics alone. Typical is the figure at the typical corner, or the mean of the mismatch samples for a row run on samples alone. Worst is the figure nearest its limit over the corners and samples, and At names where it was found.

| Row | Quantity | Limit | Typical | Worst | At | Source | Run |
|---|---|---|---|---|---|---|---|
| fast_rate | fast range, 1 uA input, spike rate (extracted core) | at least 2, at most 20 MHz | 5.866 | 4.452 | slow | extracted | aucspikecell |
| range_ratio | slow-to-fast period ratio at 1 uA | at least 8, at most 12 | 10.46 | 10.46 | typical | extracted | aucspikecell |
| range_ratio_mismatch | slow-to-fast period ratio at 1 uA, every mismatch sample | at least 8, at most 12 | 10.45 | 10.58 | typical sample 13 | extracted | aucspikecell |
| gate_peak | supply minus the transient peak of the negative-resistance gate, 0.1 and 2 uA, both ranges (extracted core) | at least 0 mV | 627.7 | 298.2 | slow | extracted | aucspikecell |
| wake_time | enable to first spike, fast range, 1 uA, reference start-up included, waking from the DC point of sleep with the input on | at most 2 us | 0.176 | 0.2372 | slow | extracted | aucspikecell |
| oscillation_fast | fast range oscillates, every mismatch sample | at least 1 | 1 | 1 | typical sample 1 | extracted | aucspikecell |
| oscillation_slow | slow range oscillates, every mismatch sample | at least 1 | 1 | 1 | typical sample 1 | extracted | aucspikecell |
| rate_sigma | fast-range rate sigma over mean, 1 uA, mismatch | at most 0.10 | 0.06396 | 0.06396 | typical, sigma/mean of 30 samples | extracted | aucspikecell |
| active_current | supply current, fast range, 1 uA input | at most 20 uA | 6.028 | 6.028 | typical | extracted | aucspikecell |
| sleep_current | power-down supply current | at most 200 nA | 34.91 | 34.91 | fast | extracted | aucspikecell |
| function_typical | rate at 2 uA over rate at 0.1 uA, the smaller of the two ranges | at least 12 | 13.65 | 13.65 | typical | extracted | aucspikecell |
| function_corners | rate at 2 uA over rate at 0.1 uA, the smaller of the two ranges, every corner | at least 10 | 13.65 | 13.22 | fast | extracted | aucspikecell |
| whole_circuit | the whole circuit with its self-test logic co-simulated counts its own spikes and finds the rate in range | at least 1 | 1 | 1 | typical | extracted | aucspikecell |
| reference_startup | bias reference reaches 90 percent of its current, worst of enable edge and supply ramp | at most 1 us | 0.2582 | 0.2914 | slow | schematic | aucspikecell |
| reference_loop_gain | positive-feedback loop gain of the self-biased reference at its operating point | at most 0.8 | 0.4016 | 0.4117 | slow | schematic | aucspikecell |
| model_agreement | spike rate of the model against the transistors, worst check point | at most 5 % | 0.3149 | 0.4436 | fast | model | aucspikecell |
| selftest_bench | failed checks of the self-checking bench around the model | at most 0 | 0 | 0 | typical | RTL | aucspikecell |
| selftest_reset | outputs unknown after reset in Icarus | at most 0 | 0 | 0 | typical | RTL | aucspikecell |
| flow_routed | routing and DRC violations of the self-test logic | at most 0 | 0 | 0 | typical | routed layout | aucspikecell |
| flow_slack | worst setup or hold slack, slow and fast corners, 5 percent derate | at least 0 ns | 0.186 | 0.186 | typical | routed layout | aucspikecell |
| zero_input_spikes | spikes in 2.5 us after a wake with no input current, the sink holding the pin low through 1 us of sleep after firing and stopped at least 0.2 us before en | at most 0 | 0 | 0 | typical | extracted | aucspikecell |
| runt_pulses_sleep | spike pulses short of half the median width or 90 percent of the swing, sleep entry 1 ns after a spike edge | at most 0 | 0 | 0 | typical | extracted | aucspikecell |
| runt_pulses_range | spike pulses short of half the median width or 90 percent of the swing, range change 1 ns after a spike edge | at most 0 | 0 | 0 | typical | extracted | aucspikecell |
| rewake_time | enable to first spike after sleeps of 10 ns to 100 us that follow 2.5 us of firing, input on through the sleep, fast range, 1 uA | at most 2 us | 0.1829 | 0.238 | slow | extracted | aucspikecell |
| model_fast_rate | the model's own fast-range rate at 1 uA, from the table of this corner's block runs | at least 2, at most 20 MHz | 5.733 | 4.451 | slow | model | aucspikecell |
| isyn_pin | lowest voltage of the isyn pin at 2 uA, so a cascoded sink in the tile stays saturated | at least 0.5 V | 0.861 | 0.6142 | slow | extracted | aucspikecell |
| node_excursion | farthest any node of the macro goes above vdd or below vss through wake, firing in both ranges, a range change and sleep entry | at most 100 mV | 196.7 | 226.9 | fast | extracted | aucspikecell |
| vmem_after_pulse | membrane voltage at the end of every pulse, 0.1, 1 and 2 uA in both ranges | at most 50 mV | 11.45 | 12.91 | slow | extracted | aucspikecell |
| one_pulse_a_firing | pulses with no membrane charge before them, runs of at least five firings at 1 and 2 uA in both ranges | at most 0 | 0 | 0 | typical | extracted | aucspikecell |
| range_ratio_centred | slow-to-fast period ratio at 1 uA held inside the specification's 8 to 12 with margin for the wiring on vmem | at least 9, at most 11 | 10.46 | 10.46 | typical | extracted | aucspikecell |
| range_ratio_centred_mismatch | slow-to-fast period ratio at 1 uA, 9 to 11 in every mismatch sample | at least 9, at most 11 | 10.45 | 10.58 | typical sample 13 | extracted | aucspikecell |
| model_first_spike | first spike after en of the model against the transistors, waking from the DC point of sleep with the input on, worst check point, both ranges | at most 5 % | 0.7283 | 2.449 | fast | model | aucspikecell |
| rtl_table_agreement | spike rate of the model with the table in rtl/ against the transistors, worst check point, both ranges | at most 5 % | 0.3149 | 0.3149 | typical | model | aucspikecell |
| rtl_table_first_spike | first spike after en of the model with the table in rtl/ against the transistors, waking from the DC point of sleep with the input on, worst check point, both ranges | at most 5 % | 0.7283 | 0.7283 | typical | model | aucspikecell |
| rtl_table_low_input | spike rate of the model with the table in rtl/ against the transistors at 0.1 uA and the check points, both ranges, the model given the current measured into the isyn pin over the same cycles | at most 5 % | 0.3149 | 0.3149 | typical | model | aucspikecell |
| energy_per_spike | supply power over the spike rate, fast range, 1 uA, bias included | at most 1.4 pJ | 1.836 | 1.836 | typical | extracted | aucspikecell |
| silence_spikes | spikes in the 60 us after 2 us of input at 1 uA stops, fast range | at most 1 | 1 | 1 | typical | extracted | aucspikecell |
| silence_last_spike | latest spike after the input stops at the bench's one phase of the period, zero when none comes | at most 5 us | 0.018 | 0.02282 | slow | extracted | aucspikecell |
| runt_pulses_silence | spike pulses short of half the median width or 90 percent of the swing, the first after the input stops among them | at most 0 | 0 | 0 | typical | extracted | aucspikecell |
| leak_current | current that the awake core draws from vmem held at 0.4 V with no input, the leak device and every other path | at least 3, at most 8 nA | 5.153 | 4.251 | slow | extracted | aucspikecell |
| runt_pulses_race | spike pulses short of half the reference width or 90 percent of the swing, en falling or range rising from 3 ns before to 1 ns after fire rises | at most 0 | 0 | 0 | typical | extracted | aucspikecell |
| powerup_spikes | spike pulses beginning between the end of the supply ramp and 10 ns after en, first wake 2 us after vdd ramps up in 50 ns with en low, fast range, 1 uA | at most 0 | 0 | 0 | typical | extracted | aucspikecell |
| powerup_spikes_mismatch | spike pulses beginning between the end of the supply ramp and 10 ns after en, as powerup_spikes, every mismatch sample | at most 0 | 0 | 0 | typical sample 1 | extracted | aucspikecell |
| fast_rate | fast range, 1 uA from a kit PMOS source into vmem, spike rate of the core alone | at least 2, at most 20 MHz | 5.824 | 4.511 | slow | extracted | core |
| vmem_wiring | capacitance that the extraction adds on vmem, the budget that keeps the period ratio's margin at the fast corner | at most 5 fF | 17.38 | 17.38 | typical | extracted | core |
| switched_wiring | capacitance that the extraction adds on the nets that switch in every pulse, summed net by net, the budget that holds the energy a spike | at most 50 fF | 162.2 | 162.2 | typical | extracted | core |
| trip_margin | cell body output with the membrane at its ceiling, above the rising threshold of the Schmitt trigger, 0.1 and 2 uA | at least 100 mV | 990.3 | 716.6 | slow | schematic | loop |

The fast-range rate at 1 uA spans 4.452 to 8.209 MHz over the corners, a spread of 1.84 against the stretch target of 2.

## Energy and area

| Range | Rate at 1 uA | Supply current | Energy per spike |
|---|---|---|---|
| fast | 5.88 MHz | 6 uA | 1.84 pJ |
| slow | 0.561 MHz | 2.9 uA | 9.29 pJ |

The energy per spike is the supply power at 1.8 V over the spike rate, from `signoff sim signoff/aucspikecell.toml typical --corner typical --at range=0|1 --at iin=1u` on the extracted core, the runs behind `make typical`. It includes the reference and the mirror, which draw their current whether the cell fires or not.

The drawn core (cell body, membrane, bank and Schmitt trigger) measures 2297.6 um2 in `signoff run signoff/core.toml`. The header, the bias and the synaptic mirror are not drawn.

## Model

rtl/aucspikecell_model.sv is a real-number SystemVerilog model with the macro's pins, `isyn` being a real current in amperes. It keeps the spike period and the time from `en` to the first spike in each range at five currents into the isyn pin, near 0.1, 0.2, 0.5, 1 and 2 uA, interpolates both linearly in 1/isyn, and gives pulses of the measured width. After `en` it waits the start-up that the first-spike table gives at unlimited current, then integrates from an empty membrane. The `model` bench writes the table at each corner from runs of the header, the bias, the synaptic mirror and the extracted core wired in its own deck, fed by a cascoded sink, and each current of the table is the mean current measured into the pin over the cycles that give the period. It then runs the whole macro on transistors and the model in Icarus at 0.1, 0.3 and 1.4 uA, giving the model the current measured into the pin. rtl/aucspikecell_table.svh holds the typical corner's table from `make model`. The other benches sink the input through a plain mirror and name its reference current as the input, and at the pin's voltage that mirror sinks more than its reference, the most at 0.1 uA.

The model's first spike is that of a wake from the DC point of sleep with the input on, the state in which the `model` bench starts the transistors. After power-up, or with the input held on through the sleep, the macro can fire earlier than the model, for the reason given under Pins.

| Corner | Range | Pin current | Rate, transistors | Rate, model | First spike, transistors | First spike, model |
|---|---|---|---|---|---|---|
| typical | fast | 0.30014 uA | 1.9759 MHz | 1.9796 MHz | 0.4947 us | 0.4911 us |
| typical | fast | 1.4003 uA | 7.5768 MHz | 7.6006 MHz | 0.1352 us | 0.1346 us |
| typical | slow | 0.30015 uA | 0.1750 MHz | 0.1753 MHz | 5.6274 us | 5.6149 us |
| typical | slow | 1.4004 uA | 0.7509 MHz | 0.7528 MHz | 1.3171 us | 1.3133 us |
| slow | fast | 0.30004 uA | 1.5627 MHz | 1.5676 MHz | 0.6565 us | 0.6521 us |
| slow | fast | 1.3998 uA | 5.8402 MHz | 5.8598 MHz | 0.1809 us | 0.1803 us |
| slow | slow | 0.30004 uA | 0.1363 MHz | 0.1365 MHz | 7.3177 us | 7.3031 us |
| slow | slow | 1.3999 uA | 0.5839 MHz | 0.5853 MHz | 1.7106 us | 1.7061 us |
| fast | fast | 0.30025 uA | 2.7399 MHz | 2.7470 MHz | 0.2997 us | 0.2923 us |
| fast | fast | 1.4008 uA | 10.3116 MHz | 10.3466 MHz | 0.0800 us | 0.0795 us |
| fast | slow | 0.30028 uA | 0.2694 MHz | 0.2705 MHz | 3.5649 us | 3.5467 us |
| fast | slow | 1.4012 uA | 1.1119 MHz | 1.1164 MHz | 0.8727 us | 0.8687 us |

The table in rtl/ holds these points, with a pulse width of 14.1 ns.

| Pin current | Fast period | Slow period | Fast first spike | Slow first spike |
|---|---|---|---|---|
| 0.10008 uA | 1438.7 ns | 16669 ns | 1.326 us | 16.34 us |
| 0.20012 uA | 738.6 ns | 8445 ns | 0.707 us | 8.30 us |
| 0.50022 uA | 318.4 ns | 3509 ns | 0.318 us | 3.46 us |
| 1.0003 uA | 174.4 ns | 1824 ns | 0.178 us | 1.80 us |
| 2.0005 uA | 99.4 ns | 957 ns | 0.102 us | 0.95 us |

The rows rtl_table_agreement and rtl_table_first_spike of the results run the model with this table against the same transistor runs at the typical corner, and the row rtl_table_low_input adds 0.1 uA to the check points.

## Curves

![rate against input current](rate.png)

The spike rate against the input current in both ranges at the three corners comes from the block runs behind the model's table in the `model` bench of `make signoff`, with the drawn core extracted. `make plots` draws it with scripts/plot.tcl.

![wake waveform](wake.png)

The wake waveform (en, vddv, vmem and spike) is the `waveform` bench at the typical corner, fast range, 1 uA, drawn by scripts/plot.tcl in `make plots`.

![core layout](core_layout.png)

The core's layout is drawn from the GDS of `make layout` by scripts/layout_png.py (`make layout-png`).

## Not met

These items stand on the pending list, signoff/pending, with their best figures.

| Item | Reason |
|---|---|
| core:spec:vmem_wiring | out of reach with this membrane unit and bank switch, whose edge (about 5.9 fF) and fingers (about 2.9 fF) alone exceed the budget of 5 fF. Best figure 16.63 fF after three drawing attempts recorded in doc/notes/vmem-wiring.md; the redrawn core with M_C at W 4 and the seventh stacked unit gives 17.09 fF, the core with sixteen bank units and the leak device 17.45 fF, and the core with the pulse path under the array 17.38 fF |
| core:goals:core.area_um2 | the drawn core is 2,297.6 um2 against the goal of 1,200 um2 (signoff run signoff/core.toml); the pulse path stands under the MIM array in two row pairs that reach above the bank rows, and the cell body row beside the array, lengthened by MHC and MCD, sets the width |
| core:spec:switched_wiring | unmet: 162.2 fF against 50 fF over the fifteen listed nets after one redraw of the pulse path (signoff run signoff/core.toml); fire 35.2, vout 19.4, clear 12.2, trip 11.5, set 11.1, expired 11.0, late_bar 10.6 fF, the largest share of each to vss; fire, vout and clear still run the length of the lower row pair and along the cell body channel, and expired and late_bar cross between the row pairs |
| aucspikecell:spec:node_excursion | unmet: 197 / 174 / 227 mV at typical / slow / fast on the extracted core (signoff run signoff/aucspikecell.toml), down from 946 / 692 / 979 mV. The header's switch-gate stack node sleep_rail (174 to 201 mV), the Schmitt trigger's lower (227 mV at the fast corner) and the starved delay stages' nodes remain; five steps are recorded in doc/notes/node-excursion.md |
| aucspikecell:spec:energy_per_spike | unmet: 1.84 pJ at the typical corner on the extracted core against 1.4 pJ (1.04 pJ on the schematic core); the pulse path still carries 162 fF of wiring on its switched nets (core:spec:switched_wiring), and the wiring on vmem lowers the rate to 5.88 MHz |
| aucspikecell:goals:energy_goal_pj | the energy goal of 1.0 pJ follows energy_per_spike, 1.84 pJ on the extracted core |
