# aucspikecell

aucspikecell is a spiking-neuron hard macro for the event-driven tiles of an inference accelerator, on SKY130 at 1.8 V. A synaptic current of 0.1 to 2 uA sunk from its input pin becomes a train of digital spikes whose rate tracks the current, in a fast range or in a slow range about nine times slower. The macro is power gated, sleeps at leakage and fires its first spike within 2 us of enable. A self-test block in SystemVerilog counts its spikes over a window of the tile clock, and a real-number SystemVerilog model stands in for the macro in logic simulation. The datasheet is doc/datasheet.md.

The oscillator is the negative-resistance cell body of A Study on a Cell Body Model Considering IC Implementation (section 2), resized for SKY130. The mirrored synaptic current charges the membrane node vmem, the gate of the wide lvt NMOS M_N, whose source vout follows it. When vout crosses the rising threshold of the Schmitt trigger, a latched pulse `fire`, buffered from the latch, closes the switch in series with the discharge NMOS M_C and drives a reset NMOS, which together empty vmem, and flushes the slow-range bank. About 3 ns later the delay line raises `clear`, which pulls vout down through the series clamp M_T and M_R, and a third delay stage ends the pulse about 8.5 ns after it began, once the trigger has fallen. Between pulses only the leak device M_L, biased from the reference at 3 to 8 nA, discharges vmem, so the cell has no DC point below its trip level above that current and stops firing within a few microseconds of the input stopping. The membrane and the bank are MIM capacitors on vmem, and the bank is sixteen units against the membrane's one.

```
            vdd (always on)
             |
  en ---->[header]------ vddv (gated rail) -----------------------------+
           ^  |  awake, hold                                             |
           |  |      [bias]---vbpc--->[synmirror]<---------- isyn        |
           |  |        | ready  vleak     | M_D, the diode-loaded PMOS   |
           |  |  +-----+-----------|------v------------------------+    |
           |  |  | core (drawn)    +---> vmem, the membrane node     |    |
           |  |  |  [membrane]   leak NMOS |                         |    |
           |  |  |  [bank]<--range   [cellbody]--vout-->[schmitt]------------> spike
           |  |  |  M_N M_C M_T M_R inside cellbody         | fire   |
           +--|--|-----------------------------------------+         |
              +--+---------------------------------------------------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, always on |
| vss | ground | substrate and ground |
| en | input | 1 wakes the macro, 0 puts it to sleep with `spike` held low |
| range | input | 0 selects the fast range, 1 adds the slow bank |
| isyn | input | synaptic current, 0.1 to 2 uA, sunk from the pin. The benches keep the sink on through sleep, which holds the pin near 0 V. A wake with no input depends on it, as told below the table |
| spike | output | one pulse for each firing into one flip-flop clock pin and 20 fF, about 8.5 ns wide at the typical corner on the schematic (doc/notes/pulse-timed-by-delay-line.md) |

`en` and `range` are taken only while no pulse is in flight, so sleep entry and range changes never cut a pulse. The pulse latch is held reset while the gated rail is down and for about a nanosecond after it is up, so it wakes reset, the first time after power-up as after any sleep.

A wake with no input current is not always silent, and these cases fail. It fires once after power-up at the fast corner with the pin open or its sink off, and at the typical and fast corners when the input stops shortly before `en`, because the synaptic mirror's gate is still charging when `hold` is released and M_D's current reaches vmem. The row zero_input_spikes, in which the sink holds the pin low through 1 us of sleep after firing and stops at least 0.2 us before `en`, holds for its own case only, and no bench of the sign-off runs these wakes.

## Layout

The core (cell body, membrane, bank and Schmitt trigger) is drawn by `layout/core.tcl`, a Magic script that places the kit's generated devices and paints every wire, contact and via itself. It is 88.78 by 25.88 um (2,297.6 um2). The nine first-MIM units form one array with the membrane at its corner next to M_N, and the eight second-MIM units are stacked over bank units, each turned a quarter and shifted so that the lower unit's contact lies under the upper plate. The bank switch sits beside M_N, so vmem is a short met2 strap, and the leak device stands turned a quarter between the array and the cell body row. The Schmitt trigger, the pulse latch with its wake reset, the delay line and the isolation gate stand in two row pairs under the MIM array, whose bottom plates are vss on met3, with vdd along every pmos row for the n-wells. The bank's range latch sits in rows beside the array. The ports are labelled on metal at the cell's edge.

![core layout](doc/core_layout.png)

The plot is made by `make layout-png` (scripts/layout_png.py) from the GDS with the kit's layer colours.

## Results

The figures below are from one run of `signoff run signoff/aucspikecell.toml` (through `make signoff`) on the core with the pulse latch's wake reset, with the drawn core's extraction at the typical, slow and fast corners and in 30 mismatch samples at the typical corner. The header, the bias and the synaptic mirror are simulated from their schematics. Every row of the specification is met. The rows of the project's own that are not met stand on signoff/pending with their figures.

| Row | Figure | Where |
|---|---|---|
| fast_rate | 4.45 to 8.21 MHz at 1 uA | typical, slow, fast |
| range_ratio, range_ratio_centred | 9.63 to 10.46 | typical, slow, fast |
| range_ratio_mismatch, range_ratio_centred_mismatch | 10.27 to 10.59 | 30 samples |
| rate_sigma | 6.4 percent | 30 samples |
| gate_peak | 298 to 1022 mV of headroom | typical, slow, fast |
| function_typical, function_corners | span 13.65, and 13.22 to 13.65 | typical, and every corner |
| wake_time | 0.105 to 0.237 us, waking from the DC point of sleep with the input on | typical, slow, fast |
| active_current | 6.03 uA | typical |
| sleep_current | 34.9 nA | fast |
| reference_startup, reference_loop_gain | 0.240 to 0.291 us, 0.391 to 0.412 | typical, slow, fast |
| model_agreement, model_first_spike | 0.31 to 0.44 percent, 0.68 to 2.45 percent | typical, slow, fast |
| rtl_table_agreement, rtl_table_first_spike, rtl_table_low_input | 0.31 percent, 0.73 percent, 0.31 percent | typical |
| isyn_pin | 0.614 V or more at 2 uA | typical, slow, fast |
| vmem_after_pulse, one_pulse_a_firing | 11.5 to 12.9 mV, no extra pulse | typical, slow, fast |
| silence_spikes, silence_last_spike | one spike, at most 0.02 us after the stop at the bench's one phase of the period, while at another phase the one spike can come later in the period | typical, slow, fast |
| leak_current | 4.25 to 6.36 nA | typical, slow, fast |
| runt_pulses_sleep, runt_pulses_range, runt_pulses_silence, runt_pulses_race | none | typical, slow, fast |
| powerup_spikes, powerup_spikes_mismatch | no pulse from the end of the supply ramp to 10 ns after `en` | typical, slow, fast, and 30 samples |
| energy_per_spike | 1.84 pJ, unmet (1.4 pJ) | typical |
| node_excursion | 174 to 227 mV, unmet (100 mV) | typical, slow, fast |

The four planted faults of the configuration are caught in the same run. In `signoff run signoff/core.toml` the drawn core measures 2,297.6 um2, carries 17.38 fF of wiring on vmem (doc/notes/vmem-wiring.md) and 162.2 fF on the nets that switch in every pulse, against a budget of 50 fF. doc/design_review.rst keeps the findings and their fixes. doc/crossings.md is the last run of `make crossings` on this design, at seven crossings with the extracted core, the `powerup` bench among its benches. Every figure there lies inside its row, with the period ratio at 8.76 to 11.33, the span at least 11.63, the model's worst rate error 0.55 percent and its worst first-spike error 1.37 percent, and no pulse up to 10 ns after `en` at the first wake after power-up at any crossing.

doc/corners.md holds the record of the design before the redraw and has not been rerun.

## Model

rtl/aucspikecell_model.sv is a real-number SystemVerilog model of the macro with its pins, `isyn` being a real current in amperes. It keeps the spike period and the time from `en` to the first spike in each range at five currents into the isyn pin, near 0.1, 0.2, 0.5, 1 and 2 uA, and interpolates both linearly in 1/isyn, as the charge balance on the membrane gives. After `en` rises it waits a start-up, which is the first spike's line through the table's two highest currents taken at unbounded current, and then integrates the membrane's charge from empty over the rest of the first-spike time. Each later cycle integrates over the table's period less the pulse width and ends in a pulse of the measured width. `range` is taken only between pulses, as in the macro.

The model's first spike is that of a wake from the DC point of sleep with the input on, the state in which the `model` bench starts the transistors. After power-up, or with the input held on through the sleep, the macro can fire earlier than the model, for the reason given under Pins.

The table is the include rtl/aucspikecell_table.svh, which scripts/model.tcl writes. The command bench `model` runs the header, the bias, the synaptic mirror and the core at the corner in use, wired in its own deck as in the macro, with the core from its extraction and each block loaded by the next (benches/model_blocks.sp). Because the deck wires the blocks itself, a slip in the macro's own netlist stays out of the table. The period is taken from the second and third spikes after `en`, which skips the first cycle while the reference settles, and the first spike is the time from `en` to the first spike edge of the same run.

Both decks of the bench sink the input through cascodesynapse in benches/fixture.spice, a low-voltage cascode mirror of kit NMOS devices whose two mirror devices sit at one drain voltage, so that it sinks its reference current at the pin's voltage. A zero-volt source in series with the pin measures the current that flows into it, and the bench takes its mean over the same cycles as the period. Each current of the table is that mean, taken over both ranges, and the bench fails when the two ranges differ by more than 0.2 percent, since the table has one current for both. The other benches sink the input through synapse, a plain kit NMOS mirror, and name its reference current as the input. At the pin's voltage that mirror sinks more than its reference, the most at 0.1 uA.

The bench then runs the whole macro on transistors at 0.1, 0.3 and 1.4 uA in both ranges (benches/model_macro.sp) and the model in Icarus at the same points with the table it has just written (benches/model_tb.sv), giving the model the current measured into the pin at each point. It prints error_pct and first_spike_error_pct, the worst rate and first-spike errors over the check points 0.3 and 1.4 uA in both ranges, and fast_rate_mhz, the model's own rate in the fast range at 1 uA. At the typical corner it also runs the model with the table in rtl/ at the same points and prints rtl_error_pct and rtl_first_spike_error_pct over the check points for the rows rtl_table_agreement and rtl_table_first_spike, and rtl_low_input_error_pct, the worst rate error over the check points and 0.1 uA, for the row rtl_table_low_input, so a committed table that no longer fits the transistors fails the sign-off. Each transient stops at its last needed spike, so the bench takes about two minutes at a corner.

`make model` runs the bench at `CORNER` (typical by default), prints the table and, at the typical corner, copies it into rtl/. Its own run may miss the three rtl_table rows, since it is the run that remakes a table that no longer fits, and it fails on any other row that is not met. `make typical` prints the model's rate and wake-up time, tagged model, beside the transistor figures.

rtl/aucspikecell_table.svh was written by `make model` on this design. Its pulse width is 14.1 ns and its slow-to-fast period ratio at 1 uA is 10.46. Each current is the one measured into the pin.

| Pin current | Fast period | Slow period | Fast first spike | Slow first spike |
|---|---|---|---|---|
| 0.10008 uA | 1438.7 ns | 16669 ns | 1.326 us | 16.34 us |
| 0.20012 uA | 738.6 ns | 8445 ns | 0.707 us | 8.30 us |
| 0.50022 uA | 318.4 ns | 3509 ns | 0.318 us | 3.46 us |
| 1.0003 uA | 174.4 ns | 1824 ns | 0.178 us | 1.80 us |
| 2.0005 uA | 99.4 ns | 957 ns | 0.102 us | 0.95 us |

The `model` bench of the sign-off run in the results above gives these figures at the check points. The current measured into the pin there was 0.30004 to 0.30028 uA and 1.3998 to 1.4012 uA over the three corners.

| Point, transistors and model | Typical | Slow | Fast |
|---|---|---|---|
| fast range, 0.3 uA, rate | 1.9759 and 1.9796 MHz | 1.5627 and 1.5676 MHz | 2.7399 and 2.7470 MHz |
| fast range, 1.4 uA, rate | 7.5768 and 7.6006 MHz | 5.8402 and 5.8598 MHz | 10.3116 and 10.3466 MHz |
| slow range, 0.3 uA, rate | 0.1750 and 0.1753 MHz | 0.1363 and 0.1365 MHz | 0.2694 and 0.2705 MHz |
| slow range, 1.4 uA, rate | 0.7509 and 0.7528 MHz | 0.5839 and 0.5853 MHz | 1.1119 and 1.1164 MHz |
| fast range, 0.3 uA, first spike | 0.4947 and 0.4911 us | 0.6565 and 0.6521 us | 0.2997 and 0.2923 us |
| fast range, 1.4 uA, first spike | 0.1352 and 0.1346 us | 0.1809 and 0.1803 us | 0.0800 and 0.0795 us |
| slow range, 0.3 uA, first spike | 5.6274 and 5.6149 us | 7.3177 and 7.3031 us | 3.5649 and 3.5467 us |
| slow range, 1.4 uA, first spike | 1.3171 and 1.3133 us | 1.7106 and 1.7061 us | 0.8727 and 0.8687 us |

The model is faster than the transistors at every point, by at most 0.44 percent, and its first spike comes early at every point, by at most 2.45 percent. At the typical corner the table in rtl/ is the table that this run wrote, so rtl_table_agreement and rtl_table_first_spike read the same 0.31 and 0.73 percent as model_agreement and model_first_spike. rtl_table_low_input reads the same 0.31 percent, as the model meets the transistors at 0.1 uA, a point of its table.

## Self-test logic

rtl/selftest.sv counts the macro's spikes over a window of clock cycles and flags a count outside the bounds given to it. A free-running 10-bit counter in the spike domain is kept in Gray code and crosses into the clock domain through two flip-flops for each bit. When `start` is asserted, the logic waits SETTLE cycles, samples the count and then runs back-to-back windows of WINDOW cycles for as long as `start` stays high. The end of each window updates `count`, `done` and `fault`. Negating `start` stops the windows and holds the last result, and asserting it again clears `done` and `fault` on the next clock edge.

| Port | Direction | Description |
|---|---|---|
| clk | input | tile clock, 10 MHz in the testbenches |
| rst_n | input | reset, asserted low and asynchronously in both domains |
| start | input | runs the windows while high, synchronous to clk |
| spike | input | the macro's spike output, at most 100 MHz |
| count_min, count_max | input, 10 bits | bounds of a good count, both inclusive |
| count | output, 10 bits | spikes in the last finished window |
| done | output | high once the first window after `start` has finished |
| fault | output | high when the last count lies outside count_min to count_max |

The release of `rst_n` passes through two flip-flops in each domain, so the spike counter starts with the third spike edge after release. A window tells apart at most 1023 spikes, so WINDOW is at most 102 cycles for a 100 MHz spike train on a 10 MHz clock. SETTLE is at least 2, because a shorter settle samples the crossing's flip-flops before they hold a count after a reset.

`make selftest` runs scripts/selftest_sim.tcl and then `make flow`. The script compiles and runs two Icarus testbenches in `$SIGNOFF_DIR` or build/selftest, keeps their output in log files there, and prints the figures `failures` and `unknown_outputs`. It prints no figure and exits non-zero when a testbench does not compile or run, or when its log lacks the summary line. The sign-off command runs it as the bench `selftest_sim`, which feeds the rows selftest_bench and selftest_reset.

benches/selftest_tb.sv drives two instances of the logic from the real-number model, one with the default SETTLE and WINDOW and one with a window long enough to wrap the spike counter in a few windows. It measures the model's period in the fast range at 1 uA, sets fixed bounds around the count that period gives, and takes the expected count of every window from the model's own spike edges, so it holds for any table. A count is allowed one spike either way only where a spike edge falls within the testbench's aperture of a sampling clock edge. Its cases cover the fast range at 0.1, 0.5, 1 and 2 uA, the slow range at 1 uA, a sleeping macro, bounds placed on and one past the count at both ends, `start` negated and asserted again, and a reset in the middle of a window.

| Check | Made |
|---|---|
| count equal to the spikes in the window | at every window end |
| done high | at every window end |
| fault equal to the count against count_min and count_max | at every window end |
| outputs held between window ends and while `start` is low | at every clock edge, counted once for each case |
| outputs cleared 1 ns after `rst_n` is asserted and while it is held | at every reset |
| a count inside, below and above the fixed bounds, on count_min and one below it, on count_max and one above it, a window across the wrap of the spike counter, a reset in a window, and done set again after a restart | once for each instance, at the end |

The wake bench runs the logic in Icarus through ngspice's d_cosim, with the macro's spike, a 10 MHz bench clock and `start` tied to `en` (benches/selftest_wake.sv). SETTLE and WINDOW are 10 cycles each and the bounds are 2 and 20 spikes, which is the specification's 2 to 20 MHz over the 1 us window. The bench reads `done`, `fault` and `count` through dac bridges as the sleep entry begins, and whole_circuit takes a finished window with `fault` low as a pass. Because the Icarus simulation cannot be reset, the bench makes its enable sequence in one transient with XSPICE gates (doc/notes/wake-cosim-single-run.md).

benches/selftest_reset.sv counts outputs that are X or Z after a reset. It powers up with `rst_n` low and the clock stopped, then starts the clock, asserts `rst_n` again in a window with the clock and spikes running, and once more with the clock stopped. One instance sees a sleeping macro and the other a running one. Both testbenches give no failed check and no unknown output with the current table, and the planted fault tests/faults/gray_bit.patch, a wrong bit in the Gray-to-binary conversion, makes selftest_bench fail.

## Use

On a fresh machine with the tools below, the main job and the tests are:

    make typical      # whole macro at the typical corner, both ranges, 1 uA
    make test         # netlists, then the Tcl tests of the measurement scripts

`make typical` takes `RANGE=fast|slow` and `IIN=1u` and prints the spike rate, the peak gate voltage, the supply current and the wake-up time, each tagged extracted when the run used the drawn core's extraction and schematic otherwise. The other targets are these:

| Target | What it does |
|---|---|
| `make signoff` | every configuration in signoff/ through the signoff command, as CI does after the tests |
| `make layout` | draws the core with Magic, then `signoff run signoff/core.toml` (DRC in Magic and KLayout, LVS, capacitance extraction, the core's own bench and the layout fault) |
| `make layout-png` | doc/core_layout.png from the GDS |
| `make corners` | the core's rows at the three corners and in their mismatch samples, on the schematic and on the extracted core, then `ranges` in 200 mismatch samples on the extracted core, written to doc/corners.md |
| `make enable-sweep` | the header alone at the typical corner with each `en` edge swept across the edges of `fire` in 20 ps steps, outside CI (doc/notes/header-enable-latch.md) |
| `make crossings` | every bench that feeds a row of the specification at seven crossings of the supply, temperature and passive ranges, outside CI, written to doc/crossings.md |
| `make flow` | the stock OpenROAD flow on the self-test logic in build/flow, then its routing violations and worst slack |
| `make study` | the loop-gain study and the placement runs of the plain cell body in doc/notes/cellbody-dc-point.md |
| `make selftest` | the Icarus testbenches of the self-test logic through scripts/selftest_sim.tcl, then `make flow` |
| `make model` | the `model` bench at `CORNER` (typical by default), then its table, kept in rtl/ from the typical corner |
| `make plots` | doc/rate.png from the model tables of the last `make signoff` run at the three corners, and doc/wake.png from the `waveform` bench at the typical corner, both drawn by scripts/plot.tcl with gnuplot |
| `make datasheet` | doc/datasheet.md from the last runs of `make signoff`, after `make plots` and `make layout-png`, with the energy per spike from two runs of the `typical` bench |

## Tools

The project needs the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45, xschem, Magic, tclsh 8.6 with tcltest, Icarus Verilog 13, GNU make and the SKY130 kit under `PDK_ROOT` (default /opt/pdk). `make flow` needs OpenROAD-flow-scripts under `FLOW_HOME`, with its Yosys and OpenROAD. The sign-off command runs Netgen and KLayout itself. `make layout-png` needs KLayout's Python module through `PYTHON_EXE`, and `make plots` needs gnuplot with its pngcairo terminal (Debian's gnuplot-nox). `make datasheet` reads the sign-off reports with tcllib's json package. `.ci/run` installs the Debian packages it uses and checks for the rest.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, drawn in xschem with the reason for each size beside its device |
| spice/ | the core and the macro, hand-written SPICE above the leaves |
| layout/ | the Magic script that draws the core |
| rtl/ | the self-test logic and the real-number model of the macro with its table |
| flow/ | the self-test logic's design settings, constraints and stage scripts for the stock OpenROAD flow |
| benches/ | ngspice testbenches, one for each group of rows, and their fixtures, and the Icarus testbenches of the self-test logic |
| scripts/ | Tcl measurement scripts read by the benches, the `make typical`, `make corners` and `make crossings` reports, the flow run, the cell body studies and the layout plot and the datasheet plots |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| crossings/ | configurations for the crossing runs, kept outside signoff/ so that CI does not run them |
| tests/ | Tcl tests, their cases and the planted faults |
| doc/ | the design review table, the corner and crossing records, the layout, rate and wake plots and notes on design failures |
