Design review
=============

The plan of aucspikecell was reviewed before design work against the specification, by working concrete cases through it. A second reading of the plan added cases C1 to C3. The first landed design was then read as a whole (netlists, benches, waveforms of one typical run, the sign-off report and the pending list), which gave L1 to L5, and the plan for the drawn core, the loop closure and the parts still to build was read against the specification and the landed netlists, which gave L6 to L10. The built macro was then read and run as a whole, which gave N1 to N10, a reading of the plan for its repair gave P1 to P5, and a reading of the repaired plan, with short simulations of its own, gave Q1 to Q4. The repaired macro was then run at crossings and in cases that no bench of the project used, which gave S1 to S6, and a reading of the plan for the redrawn core, with short simulations, gave T1 to T5. A run of the redrawn macro woken after power-up gave U1, and a run of the model with the table in rtl/ gave U2. Each finding is kept below with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row of the project's own configuration ``signoff/aucspikecell.toml`` is named by its row name, and a locked row by its name in the limits file.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The plain cell body has a DC point at every input, where M_C sinks the whole synaptic current. With the membrane on one node the loop broken at M_C's gate has far too little gain where its phase reaches 180 degrees, so the cell fires once and settles.
     - serious
     - Measured out of reach. The best of seven configurations of far plate and gate connections gave 0.0154 at 180 degrees, against the 2 required (doc/notes/cellbody-dc-point.md, ``make study``). The reset moved to the Schmitt trigger. ``fire`` drives the reset NMOS on vmem, the gate of M_R and a switch in series with M_C, so no DC point exists below the trip level.
     - rows trip_margin, oscillation_fast, oscillation_slow
   * - R2
     - The period budget counted the charge on vout, which M_N supplies from vddv. Only the charge on vmem comes from the input, so the period and span came out too short.
     - serious
     - The membrane and the bank sit on vmem, and the charge is budgeted on vmem alone.
     - rows fast_rate, function_typical, function_corners, range_ratio
   * - R3
     - At the slow corner the body effect raises M_N's threshold, which shrinks the window of vout and pushes the vmem trip level into the mirror's compliance at 2 uA.
     - serious
     - M_N, M_C and M_R are lvt devices. With the fire-driven reset, vout floats up behind vmem with almost no load, and the Schmitt trigger's rising threshold sits near 0.4 V at the typical corner.
     - rows trip_margin, function_corners, gate_peak at the slow corner
   * - R4
     - vout spends the whole cycle in the band where both stacks of a minimum-length Schmitt trigger conduct, drawing 8 to 20 uA.
     - minor
     - Long-channel input stacks with a 4 um PMOS length limit the through current.
     - row active_current
   * - R5
     - In sleep the synapse driver pulls the mirror's gate to 0 V. On wake the mirror dumps charge onto vmem and the cell fires with no input.
     - serious
     - ``hold`` grounds vmem and vout while asleep and until ``ready``. The pulse latch wakes reset (U1).
     - row zero_input_spikes
   * - R6
     - ``en`` and ``range`` are asynchronous to the spike, so a sleep entry or a range change can cut a pulse.
     - serious
     - Both latches are transparent only while ``fire`` is low. The pulse itself is latched and timed by a delay line, so a partial set still gives a full pulse.
     - rows runt_pulses_sleep, runt_pulses_range
   * - R7
     - A main-function row that asked only for three spikes passed a mirror that halved the rate at 2 uA.
     - serious
     - Both main-function rows hold the span, the rate at 2 uA over the rate at 0.1 uA.
     - rows function_typical, function_corners
   * - R8
     - A locked limits file of its own kind was thought necessary for the drawn core.
     - none
     - Not a fault. The drawn core has a configuration of kind analog, ``signoff/core.toml``, with the specification's three corners and its own row on the fast-range rate.
     - ``signoff/core.toml``
   * - R9
     - A dropped synchronizer stage only adds latency in zero-delay RTL, so a planted fault of that kind would pass.
     - serious
     - The planted logic fault is a wrong bit in the Gray-to-binary conversion (tests/faults/gray_bit.patch), which the self-checking testbench catches with 157 failed checks.
     - row selftest_bench, fault gray_bit
   * - C1
     - The loop-gain condition cannot be met in the slow range, and a reset driven from the Schmitt trigger's first stage would hold vmem low at rest, while M_C could still stall the membrane below the trip level.
     - serious
     - Held. The reset and the M_C switch are driven from ``fire``, so nothing discharges vmem between pulses, and the trip level is checked in place of the loop gain.
     - row trip_margin
   * - C2
     - Oscillation under mismatch was run at 1 uA only, while 0.1 uA leaves the least margin.
     - serious
     - Held for the plan. The ``ranges`` bench runs 1, 2 and 0.1 uA in both ranges in every sample, and each oscillation figure is the worst of the three currents.
     - rows oscillation_fast, oscillation_slow
   * - C3
     - After a short sleep the start-up could keep its released state, with ``ready`` high and no kick at the next wake.
     - serious
     - Held for the plan. ``awake`` enters the bias, which resets its start-up timer and forces ``ready`` low while asleep, and the header discharges vddv.
     - row rewake_time
   * - L1
     - The study of R1 tried seven gate connections, all with the membrane on vmem. It never tried the capacitor on vout with the gate node at its parasitics, or a capacitor on vclamp, the placements in which the plain cell has been reported to oscillate by itself, so it did not show why the loop is closed through the Schmitt trigger.
     - serious
     - Both placements run in ``make study`` from a transient, in both ranges at 0.1, 1 and 2 uA, with the capacitance on vout swept and the bank on the gate. Every case settled at a DC point with under 0.01 mV of swing on vout, so no period could be scaled with the capacitance. The small limit cycle reported for those placements was not reproduced, and it would give far less than the swing that the Schmitt trigger needs.
     - ``make study``, doc/notes/cellbody-dc-point.md
   * - L2
     - The leaf schematics were written by a Tcl generator from block descriptions and opened in xschem as a grid of devices joined only by net labels.
     - serious
     - The generator, the block descriptions and their test are removed. Every leaf is an xschem schematic with wires between pins, pins at the edges and the reason for each size beside its device. Each leaf's old and new netlists were compared once with netgen and match.
     - LVS of the core in ``signoff/core.toml``, every row
   * - L3
     - The ``loop`` bench's operating point failed and fell back to a transient one, so the pulse latch could start in an undefined state.
     - minor
     - The bench holds ``en`` low at its operating point and raises it at 0.1 us, so every latch starts from its sleep state, and the measure of the threshold skips the wake edge (doc/notes/loop-bench-start.md).
     - row trip_margin in ``signoff/loop.toml``
   * - L4
     - The ``sleep`` bench measured the power-down current from power-up only, while the macro sleeps between bursts with its latches and bank switch in a used state.
     - minor
     - The bench wakes the macro in the slow range at 1 uA, sleeps it at 6 us after at least two spikes, and averages the supply current from 8 to 9 us. Without the second spike the row fails.
     - row sleep_current
   * - L5
     - The README's first command was ``make signoff``, while the main job of the macro is ``make typical``.
     - minor
     - ``make typical`` and ``make test`` are the README's two commands.
     - README
   * - L6
     - The ``loop`` bench builds cell bodies from the core's leaves. Once the core is simulated from its flat extraction, those leaves no longer exist in the run, and trip_margin fails at every corner.
     - serious
     - ``loop`` and trip_margin moved to ``signoff/loop.toml``, which lists the seven leaves as schematics at the three corners and includes the core's SPICE for the probe core.
     - row trip_margin in ``signoff/loop.toml``, oscillation rows on the extracted core
   * - L7
     - Neither planned circuit fault moves a figure of the model.
     - serious
     - The fault bank_gates swaps the bank switch's gates in the core's layout, which the table's block runs simulate from the extraction. The bank's reset device then holds the plate, and with it vmem, at vss in the fast range, so the fast range never fires and the model's own rate at 1 uA falls to 0 against the row model_fast_rate (2 to 20 MHz) at every corner. The fault macro_range ties the core's range pin to vss in the macro, which the block runs do not include, and model_agreement reads 89 to 90 percent.
     - row model_fast_rate, row model_agreement, faults bank_gates and macro_range
   * - L8
     - The kit's stacked MIM generators, placed one over the other, short the bank's plate to vss (concentric) or break the capm2 spacing to unrelated met4 (turned by 180 degrees).
     - serious
     - Each second-MIM unit is turned a quarter and shifted 0.92 um toward its column's open side, so the first unit's capm contact lies wholly under capm2 and its vss strip keeps 1.34 um from capm2. Neighbouring columns are mirrored so that their vss strips coincide.
     - DRC and LVS of the core in ``signoff/core.toml``
   * - L9
     - The devices do not fit 35 by 35 um. Side by side the core is about 1,800 um2.
     - minor
     - The core is 75.98 by 22.74 um, 1,727.8 um2, with the pulse latch, the delay line and MN8 under the MIM array on li, met1 and met2. The goal of 1,200 um2 is not reached, because the cell body, the bank switch and the Schmitt trigger's long devices still sit beside the array. The area is a goal of ``signoff/core.toml`` and stays on the pending list as core:goals:core.area_um2.
     - figure core.area_um2 of ``signoff/core.toml``
   * - L10
     - The planned floorplan routed vmem into the row that makes ``fire``. About 6 fF of detour spends a third of the fast corner's ratio margin.
     - minor
     - The membrane sits at the corner of the MIM array next to M_N, the bank switch beside M_N, and vmem runs on short met2 straps. The Schmitt trigger and the latches sit in rows on the far side. The 5 fF budget is still missed at 16.69 fF on vmem, most of it the membrane unit's edge and the switch's fingers, which alone exceed the budget. Three drawing attempts are recorded in doc/notes/vmem-wiring.md. The row vmem_wiring of ``signoff/core.toml`` holds the budget and stays on the pending list as core:spec:vmem_wiring. The period ratio at the fast corner on the extracted core is 8.59.
     - row vmem_wiring of ``signoff/core.toml``, row range_ratio at the fast corner on the extracted core
   * - N1
     - M_C moved 0.17 fC in a pulse against the reset NMOS's 510 fC, because M_R held its gate low while ``fire`` was high.
     - serious
     - M_R moved to a cell body port ``clear``, which the pulse latch raises about 3 ns into the pulse through two current-starved stages, so vclamp stays up from vout while the reset and M_C empty vmem. M_C is W 4 L 0.15 um and the reset W 0.42 L 0.5 um. With its gate at vout's level of about 0.55 V, M_C moves 3.1 fC of the 134 fC in a pulse at the typical corner, 1.8 of 175 fC at the slow and 6.9 of 94 fC at the fast (2, 1 and 7 percent, fast range, 1 uA, ad hoc runs of the landed schematic netlists saving the two devices' currents, not kept in the project).
     - rows vmem_after_pulse and one_pulse_a_firing
   * - N2
     - ``hold`` peaked 325 mV above vdd at wake and the delay line's first node swung 340 mV below vss on every pulse, at the fast corner.
     - serious
     - The delay line is driven from the minimum inverter ``idle`` through current-starved stages, and the bias and mirror wells are on vdd. The row is not met (946 to 979 mV at the typical and fast corners on the extracted core), with three attempts in doc/notes/node-excursion.md. The header now has a 2 um pull-up on a buffered ``ready`` (S2).
     - row node_excursion, on the pending list
   * - N3
     - ``isyn`` sat at 0.21 V at 2 uA at the slow corner.
     - serious
     - M_I and M_D are pfet_01v8 24 by 0.5 um (W/L 48). The pin reads 0.616 V at the slow corner, and the rate sigma 6.0 percent.
     - row isyn_pin, row rate_sigma
   * - N4
     - The period ratio was 8.59 at the fast corner on the extracted core.
     - minor
     - A fourteenth bank unit. The ratio is 9.41, 9.05 and 8.74 at the typical, slow and fast corners and 9.23 to 9.65 over 30 samples, inside the specification's 8 to 12 but short of 9 at the fast corner, where the pulse's dead time and the extracted wiring weigh most.
     - rows range_ratio, range_ratio_centred (pending at the fast corner), range_ratio_centred_mismatch
   * - N5
     - 2.24 pJ a spike at 1 uA in the fast range at the typical corner.
     - minor
     - The reference at 0.15 uA a branch and 0.1 uA of cascode bias (0.4 uA in all), the Schmitt trigger's rising-edge feedback replaced by regeneration from ``set``, the bank's flush only in the slow range, and two starved delay stages. The schematic core gives 0.99 pJ, the extracted core 1.72 pJ, so the row (1.4 pJ) and the goal (1.0 pJ) are on the pending list.
     - row energy_per_spike, goal energy_goal_pj
   * - N6
     - The bank's plate floated in sleep, the header's enable latch could be split by an ``en`` edge at ``fire``'s edge, and the pulse latch woke with no reset.
     - minor
     - The plate has a minimum NMOS on ``hold``, and the pulse latch is held reset through the set block while ``hold`` is asserted and ``fire`` is low. The header's enable latch is a loop of two minimum inverters closed by a transmission gate while ``fire`` is high, and ``make enable-sweep`` ends every one of 123 steps with the switch's gate and ``awake`` at a rail (doc/notes/header-enable-latch.md).
     - row zero_input_spikes, ``make enable-sweep``
   * - N7
     - ``make typical IIN=0`` ended in an ngspice error, out-of-range inputs were not labelled, ``CORNER`` was ignored and the main job rewrote a tracked file.
     - minor
     - A fixed window for zero input with a count of spikes, figures marked outside 0.1 to 2 uA, the corner run or refused with the list, and the model's table kept in build/ (``make typical`` leaves a fresh clone clean).
     - tests/typical.test, the commands themselves
   * - N8
     - The model's first spike was a fixed delay, 16 percent early at 0.1 uA and 29 percent late at 2 uA.
     - minor
     - The model takes the time from ``en`` to the first spike at every table current in both ranges from the block runs and interpolates it in 1/isyn. It agrees within 1.3, 1.1 and 2.6 percent at the typical, slow and fast corners.
     - row model_first_spike
   * - N9
     - The datasheet lacks what an integrator reads first.
     - minor
     - Not built yet. It goes with the drawn macro.
     - none yet
   * - N10
     - Only the core is drawn, so the macro cannot be placed.
     - serious
     - Not built yet.
     - none yet
   * - P1
     - With the reset gone, M_C alone leaves 0.47 V on vmem at the slow corner.
     - serious
     - The reset stays, sized so that vmem ends every pulse at 11 to 13 mV over the corners.
     - row vmem_after_pulse
   * - P2
     - A vout still high when the pulse expires fires it again every 14 to 35 ns.
     - serious
     - The pulse latch resets only when ``clear`` is high and the trigger has fallen (``set_bar`` high), and ``clear`` pulls vout down.
     - row one_pulse_a_firing
   * - P3
     - The reference's branch budget and the energy's rate did not add up.
     - minor
     - 0.15 uA a branch, 0.1 uA for the cascode bias, and the energy at the measured rate.
     - row energy_per_spike
   * - P4
     - A W/L above about 10 is needed for 0.5 V on the pin, which raises the mirror's mismatch.
     - minor
     - W/L 48 at 12 um2 a device. The rate sigma is 6.0 percent.
     - rows isyn_pin, rate_sigma
   * - P5
     - The macro's own configuration held only the fast-range rate.
     - minor
     - Not built yet. It goes with the drawn macro.
     - none yet
   * - Q1
     - The pulse may end before the membrane is empty, because the trigger falls as soon as ``clear`` pulls vout down.
     - serious
     - The reset was shortened to L 0.5 um, which halves the residue. vmem reads 11 to 13 mV at the end of every pulse over the corners and at most 30 mV at the typical corner with the schematic core.
     - row vmem_after_pulse
   * - Q2
     - The cascode diode's pfet at L 20 um falls in a model bin whose parameter check fails at ss.
     - serious
     - L 19 um, in a bin valid at every process corner (doc/notes/bias-cascode-level.md).
     - rows at the slow corner
   * - Q3
     - ``ready`` comes from the kick's timer, so a start-up slip could pass a check that reads ``ready``.
     - none
     - Not a fault. The reference bench times the branch current through the sense node, and the start-up fault stops it.
     - row reference_startup, fault startup_kick
   * - Q4
     - The bank's plate would float in the fast range without the flush.
     - none
     - Not a fault. M_RESET, gated by ``fast``, holds the plate at vss in the fast range.
     - row range_ratio
   * - S1
     - At ss, 1.62 V, 85 C with the MIM at its low extreme the extracted core gave a period ratio of 7.76 and a span of 9.96, and ``make crossings`` ran neither ``ranges`` nor the 2 uA points.
     - serious
     - Sixteen bank units (doc/notes/bank-size.md), a dead time no longer than before at any corner (doc/notes/pulse-timed-by-delay-line.md), and ``make crossings`` running every bench that feeds a row of the specification at seven crossings, the passives at both extremes against slow and fast transistors at both ends of the temperature range among them.
     - rows range_ratio, range_ratio_centred, function_corners, ``make crossings``
   * - S2
     - node_excursion was 979 mV at the fast corner, from floating pfet nodes following vddv n-wells below ground at sleep entry, the header's NAND stack node and ``hold`` rising above vdd at wake.
     - serious
     - Every pfet of the bank and the Schmitt trigger on a vdd n-well, the header's NAND with ``ready`` buffered and its stack ordered so the node never floats, a 2 um pull-up on ``hold``, the bias's kick inverter on vdd, a hold device on vclamp and a gate capacitor on the cell body's discharge node. Every node outside the Schmitt trigger's delay line, trigger stack and isolation gate stayed within 100 mV of the rails in the schematic stress runs, until the header's switch was made to wait for ``hold`` (T2), whose series device added the stack node ``sleep_rail``, 174 to 201 mV beyond the rails in the sign-off run on the extracted core. The row is not met, with the figures and the attempts in doc/notes/node-excursion.md.
     - row node_excursion, on the pending list
   * - S3
     - The extracted core put about 140 fF of wiring on the nets that switch in every pulse, which took the energy from 0.99 to 1.72 pJ a spike.
     - serious
     - The pulse path drawn as rows under the MIM array, and the wiring on the switched nets summed by the core's ``vmem`` bench and held to 50 fF by the row switched_wiring.
     - row switched_wiring of signoff/core.toml, row energy_per_spike
   * - S4
     - With the input stopped after 2 us at 1 uA, the mirror's own gate charge kept charging vmem and a spike came 12 us after the stop at the slow corner and 30 us after at the fast corner.
     - serious
     - The leak device ML (W 0.42, L 16 um) on vmem with its gate on the bias's new port ``vleak`` (doc/notes/membrane-leak.md).
     - bench ``silence``, rows silence_spikes, silence_last_spike, runt_pulses_silence, leak_current
   * - S5
     - The pulse's width followed vout's fall, so the first pulse after the input stopped and a pulse after a range change were less than half the width of a pulse in steady firing at the slow corner.
     - minor
     - The pulse ends at the delay line's third stage once the trigger has fallen, and MP20 lifts the trigger's node while ``clear`` is high so the trigger falls about 2 ns before that (doc/notes/pulse-timed-by-delay-line.md).
     - rows runt_pulses_silence, runt_pulses_range, runt_pulses_race
   * - S6
     - The header's enable latch of N6 and the pull-up on ``hold`` of N2 were not in the landed header, and the corner and crossing records held the design before its repair.
     - minor
     - Both are in the header (doc/notes/header-enable-latch.md), with ``make enable-sweep`` sweeping ``en`` across both edges of ``fire`` in 20 ps steps. ``make crossings`` reran on the landed design (doc/crossings.md). ``make corners``, with its 200 mismatch samples, has not been rerun, so doc/corners.md still holds the design before the redraw.
     - ``make enable-sweep``, doc/crossings.md
   * - T1
     - With the measured dead time and a 105 fF MIM unit, fourteen units reproduce 7.76 at the worst crossing, and a shorter dead time cannot be reached by a larger membrane without taking the slow corner's fast-range rate under 2 MHz.
     - serious
     - Sixteen units, as S1.
     - ``make crossings`` with ``ranges``, row range_ratio_centred
   * - T2
     - An ``en`` fall 0.9 ns before ``fire`` rose gave a 1.75 ns spike at ss, 1.62 V, 0 C, because ``hold`` arrived after the latch had passed ``en`` low and cut the pulse.
     - serious
     - ``hold`` blocks the pulse latch's set, resets the latch only while ``fire`` is low, and acts on the isolation only through ``block``, and the header's switch stays on while ``awake`` or ``fire`` is high and turns off only once ``hold`` is asserted. The first form of the fix let the switch turn off with the latch, and on the extracted core an ``en`` fall 1.3 ns before ``fire`` rose still gave a 1.6 ns spike (doc/notes/header-enable-latch.md). On the landed design before the fix, the ``race`` bench counted 5 runts at the typical corner, at ``en`` falls 1.4 to 1.0 ns before ``fire`` rose. The fixed design gives none at the three corners on the schematic and in the sign-off run on the extracted core.
     - bench ``race``, row runt_pulses_race
   * - T3
     - The energy figures were taken at the wrong rates, and the 1.0 pJ goal allows less switched charge than the schematic core's own.
     - minor
     - The architecture restates both at the measured rate. The goal stays on the pending list.
     - row energy_per_spike, goal energy_goal_pj
   * - T4
     - A 2 nA leak lets a spike come about 6 us after the stop at ff, 1.98 V, 85 C.
     - minor
     - The leak is held to 3 to 8 nA at every corner. It reads 4.3 to 6.4 nA over the three corners on the schematic.
     - row leak_current, ``make crossings``
   * - T5
     - ``fire``, ``clear`` and vout must leave the pulse rows, and 50 fF is only about 300 um of minimum met1 under the MIM's vss plates.
     - minor
     - The switched-wiring figure sums the trigger's output, the latch, the delay line, ``fire``, ``clear``, vout, vclamp and ``fire_bar``, each net as the extraction names it. ``fire``'s route to the header counts in the macro's budget, which is not drawn yet.
     - row switched_wiring
   * - U1
     - After power-up the pulse latch woke set in 6 of 70 typical samples, giving a full spike 4 ns after ``en``.
     - serious
     - MN46 holds ``pulse`` low until vddv is up (doc/notes/pulse-latch-wake-reset.md).
     - rows powerup_spikes, powerup_spikes_mismatch
   * - U2
     - The model with the table in rtl/, left from before the redraw, missed the slow range's rate by 11 percent.
     - serious
     - ``make model`` remade the table.
     - rows rtl_table_agreement, rtl_table_first_spike
   * - U3
     - The table named the plain sink's reference, which the pin current exceeds most at 0.1 uA, where the model ran over 5 percent fast.
     - serious
     - A cascoded sink, and a table of measured pin currents.
     - row rtl_table_low_input
