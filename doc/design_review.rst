Design review
=============

The plan of aucspikecell was reviewed before design work against the specification, by working concrete cases through it. A second reading of the plan added cases C1 to C3. Each finding is kept below with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row of the project's own configuration ``signoff/aucspikecell.toml`` is named by its row name, and a locked row by its name in the limits file.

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
     - ``hold`` grounds vmem and vout while asleep and until ``ready``. ``hold`` also keeps ``spike`` low, because the pulse latch can power up set.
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
     - Not a fault. The core is not drawn yet.
     - signoff/pending (layout)
   * - R9
     - A dropped synchronizer stage only adds latency in zero-delay RTL, so a planted fault of that kind would pass.
     - serious
     - The planted logic fault is a wrong bit in the Gray-to-binary conversion. The self-test logic is not built yet.
     - signoff/pending (selftest)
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
