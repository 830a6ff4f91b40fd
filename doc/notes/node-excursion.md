# Node excursion beyond the rails

The `stress` bench wakes the macro, fires it in the fast range at 1 uA, changes to the slow range at 2 uA, and puts it to sleep, with every node saved, and scripts/stress.tcl reports the farthest any node of the macro goes above vdd or below vss. The row node_excursion holds it at 100 mV. It is not met.

The first landed design put `hold` 325 mV above vdd at wake and the delay line's first node 340 mV below vss on every pulse, at the fast corner. Three attempts followed, each measured with `signoff sim signoff/aucspikecell.toml stress --corner fast --schematic`.

1. The delay line driven from the minimum inverter `idle` through two 2 um inverters. Turning off a long device injects half its channel charge into its output, so the first node still swung from minus 0.53 V to 0.40 V beyond the rails.
2. Each delay stage current-starved, with minimum switches at the rails and the 2 um devices always on at the output, and the pulse gate's series devices ordered against injection. The delay line's nodes came within 0.2 to 0.3 V, but the stress run then showed minus 1.32 V on the bank's range-latch pull-up node and minus 1.07 V on the pulse gate's, at sleep entry, where floating pfet nodes follow their vddv n-wells down.
3. The n-wells of the bias and the synaptic mirror on vdd (doc/notes/nwell-on-vdd.md). The cascode gate no longer falls below ground at sleep entry. With every gated block's wells on vdd the sleep-entry excursions were gone from the schematic run, but the drawn core routes no vdd beside the MIM array, so the bank and the Schmitt trigger keep their wells on vddv.

The repaired macro read 946, 692 and 979 mV at the typical, slow and fast corners on the extracted core. The redraw then took four more steps, each checked with `signoff sim signoff/aucspikecell.toml stress --corner CORNER --schematic`, which now also lists the worst node of each block.

4. Every pfet of the bank and the Schmitt trigger on a vdd n-well, the header rebuilt (doc/notes/header-enable-latch.md), and in the cell body a hold device on vclamp and a gate capacitor on the node between M_C and its switch, which MF's turn-off had taken 0.13 V below vss. Every node outside the Schmitt trigger then stayed within 100 mV of the rails, once three more kicks were mended: the bank keeper's inner node rose 128 mV above vdd as its data device turned off, and its clock device is now three times minimum width. The bias's kick inverter, on vddv, was pulled 0.41 V below vss by the timer's fall at sleep entry, and it is now on vdd with a short pull-down and a weak pull-up. `vleak` dipped 103 mV below vss at wake at the fast corner while vddv rose in 0.5 ns, and the header now turns its switch on in 1.5 ns.
5. The Schmitt trigger's pulse path redesigned (doc/notes/pulse-timed-by-delay-line.md), with the long devices of the starved stages gated from vdd, the inner nodes of its stacks ordered to stay driven, and the latch's reset stack replaced by a single pass device.

What remains is the header's `sleep_rail`, the stack node that the switch's wait for `hold` added (174 to 201 mV in the sign-off run on the extracted core, doc/notes/header-enable-latch.md), and, in the Schmitt trigger, the inner and output nodes of the three starved stages, kicked by the channel charge of their minimum switches on every edge of `fire`, the isolation gate's pfet stack node at sleep entry, and the trigger's `lower` as vout falls. The schematic gives 160, 164 and 178 mV at the typical, slow and fast corners, at `late`, the isolation's `series` and `late` again. The figures of the sign-off run on the extracted core are in the README, and the row stays on the pending list with them.

`sleep_rail` floats once `hold` falls at wake, and the peak that the bench reads there follows where its time points fall. At the typical corner the extracted core before the Schmitt trigger's wake reset gave 158 mV and the core with it 197 mV, with the same header and the bench's 0.25 ns step, while both gave 172.5 mV when the first 0.2 us of each core's deck from `signoff sim signoff/aucspikecell.toml stress --corner typical` were rerun at a 0.02 ns step.
