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
| isyn | input | synaptic current, 0.1 to 2 uA, sunk from the pin |
| spike | output | one pulse for each firing, for one flip-flop clock pin and 20 fF of wire |

`en` and `range` are taken only between pulses, so a sleep entry or a range change never cuts a pulse.

## Operating conditions

| Quantity | Range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| input current | 0.1 to 2 uA |
| trim | none, every figure is untrimmed |

The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Mismatch runs 30 fixed seeds at the typical corner.

## Results

Every figure below comes from the last `make signoff`, which runs `signoff run` on the configuration named in the Run column (signoff 1.6c). The verdicts were aucspikecell PASS, core OPEN and loop PASS. Extracted means the whole macro on transistors with the drawn core from its extraction and the header, the bias and the synaptic mirror from their schematics. Schematic means the blocks from their schematics alone. Typical is the figure at the typical corner, or the mean of the mismatch samples for a row run on samples alone. Worst is the figure nearest its limit over the corners and samples, and At names where it was found.

| Row | Quantity | Limit | Typical | Worst | At | Source | Run |
|---|---|---|---|---|---|---|---|
| fast_rate | fast range, 1 uA input, spike rate (extracted core) | at least 2, at most 20 MHz | 5.845 | 4.483 | slow | extracted | aucspikecell |
| range_ratio | slow-to-fast period ratio at 1 uA | at least 8, at most 12 | 9.442 | 8.586 | fast | extracted | aucspikecell |
| range_ratio_mismatch | slow-to-fast period ratio at 1 uA, every mismatch sample | at least 8, at most 12 | 9.435 | 9.336 | typical sample 18 | extracted | aucspikecell |
| gate_peak | supply minus the transient peak of the negative-resistance gate, 0.1 and 2 uA, both ranges (extracted core) | at least 0 mV | 599.4 | 288.4 | slow | extracted | aucspikecell |
| wake_time | enable to first spike, fast range, 1 uA, reference start-up included | at most 2 us | 0.2363 | 0.3017 | slow | extracted | aucspikecell |
| oscillation_fast | fast range oscillates, every mismatch sample | at least 1 | 1 | 1 | typical sample 1 | extracted | aucspikecell |
| oscillation_slow | slow range oscillates, every mismatch sample | at least 1 | 1 | 1 | typical sample 1 | extracted | aucspikecell |
| rate_sigma | fast-range rate sigma over mean, 1 uA, mismatch | at most 0.10 | 0.05295 | 0.05295 | typical, sigma/mean of 30 samples | extracted | aucspikecell |
| active_current | supply current, fast range, 1 uA input | at most 20 uA | 7.177 | 7.177 | typical | extracted | aucspikecell |
| sleep_current | power-down supply current | at most 200 nA | 35.4 | 35.4 | fast | extracted | aucspikecell |
| function_typical | rate at 2 uA over rate at 0.1 uA, the smaller of the two ranges | at least 12 | 13.95 | 13.95 | typical | extracted | aucspikecell |
| function_corners | rate at 2 uA over rate at 0.1 uA, the smaller of the two ranges, every corner | at least 10 | 13.95 | 12.52 | fast | extracted | aucspikecell |
| whole_circuit | the whole circuit with its self-test logic co-simulated counts its own spikes and finds the rate in range | at least 1 | 1 | 1 | typical | extracted | aucspikecell |
| reference_startup | bias reference reaches 90 percent of its current, worst of enable edge and supply ramp | at most 1 us | 0.08286 | 0.1041 | slow | schematic | aucspikecell |
| reference_loop_gain | positive-feedback loop gain of the self-biased reference at its operating point | at most 0.8 | 0.3984 | 0.4086 | slow | schematic | aucspikecell |
| model_agreement | spike rate of the model against the transistors, worst check point | at most 5 % | 0.6524 | 0.968 | fast | model | aucspikecell |
| selftest_bench | failed checks of the self-checking bench around the model | at most 0 | 0 | 0 | typical | RTL | aucspikecell |
| selftest_reset | outputs unknown after reset in Icarus | at most 0 | 0 | 0 | typical | RTL | aucspikecell |
| flow_routed | routing and DRC violations of the self-test logic | at most 0 | 0 | 0 | typical | routed layout | aucspikecell |
| flow_slack | worst setup or hold slack, slow and fast corners, 5 percent derate | at least 0 ns | 0.186 | 0.186 | typical | routed layout | aucspikecell |
| zero_input_spikes | spikes in 2.5 us after a wake with no input current | at most 0 | 0 | 0 | typical | extracted | aucspikecell |
| runt_pulses_sleep | spike pulses short of half the median width or 90 percent of the swing, sleep entry 1 ns after a spike edge | at most 0 | 0 | 0 | typical | extracted | aucspikecell |
| runt_pulses_range | spike pulses short of half the median width or 90 percent of the swing, range change 1 ns after a spike edge | at most 0 | 0 | 0 | typical | extracted | aucspikecell |
| rewake_time | enable to first spike after sleeps of 10 ns to 100 us, fast range, 1 uA | at most 2 us | 0.2393 | 0.3056 | slow | extracted | aucspikecell |
| model_fast_rate | the model's own fast-range rate at 1 uA, from the table of this corner's block runs | at least 2, at most 20 MHz | 5.845 | 4.483 | slow | model | aucspikecell |
| fast_rate | fast range, 1 uA from a kit PMOS source into vmem, spike rate of the core alone | at least 2, at most 20 MHz | 5.928 | 4.661 | slow | extracted | core |
| vmem_wiring | capacitance that the extraction adds on vmem, the budget that keeps the period ratio's margin at the fast corner | at most 5 fF | 16.69 | 16.69 | typical | extracted | core |
| trip_margin | cell body output with the membrane at its ceiling, above the rising threshold of the Schmitt trigger, 0.1 and 2 uA | at least 100 mV | 952.9 | 689.1 | slow | schematic | loop |

The fast-range rate at 1 uA spans 4.483 to 8.256 MHz over the corners, a spread of 1.84 against the stretch target of 2.

## Energy and area

| Range | Rate at 1 uA | Supply current | Energy per spike |
|---|---|---|---|
| fast | 5.85 MHz | 7.16 uA | 2.2 pJ |
| slow | 0.62 MHz | 4.24 uA | 12.3 pJ |

The energy per spike is the supply power at 1.8 V over the spike rate, from `signoff sim signoff/aucspikecell.toml typical --corner typical --at range=0|1 --at iin=1u` on the extracted core, the runs behind `make typical`. It includes the reference and the mirror, which draw their current whether the cell fires or not.

The drawn core (cell body, membrane, bank and Schmitt trigger) measures 1727.8 um2 in `signoff run signoff/core.toml`. The header, the bias and the synaptic mirror are not drawn.

## Model

rtl/aucspikecell_model.sv is a real-number SystemVerilog model with the macro's pins, `isyn` being a real current in amperes. It keeps the spike period at 0.1, 0.2, 0.5, 1 and 2 uA in each range, interpolates it linearly in 1/isyn, waits the reference's start-up after `en` and gives pulses of the measured width. The `model` bench writes the table at each corner from runs of the header, the bias, the synaptic mirror and the extracted core wired in its own deck, then runs the model in Icarus and the whole macro on transistors at currents off the table. rtl/aucspikecell_table.svh holds the typical corner's table from `make model`.

| Corner | Range | Input | Transistors | Model |
|---|---|---|---|---|
| typical | fast | 0.3 uA | 2.0271 MHz | 2.0398 MHz |
| typical | fast | 1.4 uA | 7.7490 MHz | 7.7741 MHz |
| typical | slow | 0.3 uA | 0.2026 MHz | 0.2039 MHz |
| typical | slow | 1.4 uA | 0.8462 MHz | 0.8490 MHz |
| slow | fast | 0.3 uA | 1.5449 MHz | 1.5524 MHz |
| slow | fast | 1.4 uA | 5.9329 MHz | 5.9418 MHz |
| slow | slow | 0.3 uA | 0.1495 MHz | 0.1503 MHz |
| slow | slow | 1.4 uA | 0.6372 MHz | 0.6379 MHz |
| fast | fast | 0.3 uA | 2.9901 MHz | 3.0168 MHz |
| fast | fast | 1.4 uA | 10.8131 MHz | 10.8678 MHz |
| fast | slow | 0.3 uA | 0.3279 MHz | 0.3311 MHz |
| fast | slow | 1.4 uA | 1.2967 MHz | 1.3035 MHz |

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
| core:spec:vmem_wiring | out of reach with this membrane unit and bank switch, whose edge (about 5.9 fF) and fingers (about 2.9 fF) alone exceed the budget of 5 fF. Best figure 16.69 fF after three drawing attempts (17.1 fF, 16.69 fF, and 16.63 fF with a wider array pitch that broke the MIM spacing rules), recorded in doc/notes/vmem-wiring.md. range_ratio still holds at 8.59 at the fast corner |
| core:goals:core.area_um2 | the drawn core is 1,727.8 um2 against the goal of 1,200 um2, with the cell body, the bank switch and the Schmitt trigger's long devices beside the MIM array, and only the pulse latch, the delay line, the wake follower and the Schmitt trigger's feedback device under it |
