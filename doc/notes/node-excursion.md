# Node excursion beyond the rails

The `stress` bench wakes the macro, fires it in the fast range at 1 uA, changes to the slow range at 2 uA, and puts it to sleep, with every node saved, and scripts/stress.tcl reports the farthest any node of the macro goes above vdd or below vss. The row node_excursion holds it at 100 mV. It is not met.

The first landed design put `hold` 325 mV above vdd at wake and the delay line's first node 340 mV below vss on every pulse, at the fast corner. Three attempts followed, each measured with `signoff sim signoff/aucspikecell.toml stress --corner fast --schematic`.

1. The delay line driven from the minimum inverter `idle` through two 2 um inverters. Turning off a long device injects half its channel charge into its output, so the first node still swung from minus 0.53 V to 0.40 V beyond the rails.
2. Each delay stage current-starved, with minimum switches at the rails and the 2 um devices always on at the output, and the pulse gate's series devices ordered against injection. The delay line's nodes came within 0.2 to 0.3 V, but the stress run then showed minus 1.32 V on the bank's range-latch pull-up node and minus 1.07 V on the pulse gate's, at sleep entry, where floating pfet nodes follow their vddv n-wells down.
3. The n-wells of the bias and the synaptic mirror on vdd (doc/notes/nwell-on-vdd.md). The cascode gate no longer falls below ground at sleep entry. With every gated block's wells on vdd the sleep-entry excursions were gone from the schematic run, but the drawn core routes no vdd beside the MIM array, so the bank and the Schmitt trigger keep their wells on vddv.

In the sign-off run the row reads 946, 692 and 979 mV at the typical, slow and fast corners on the extracted core. What remains is the core's sleep-entry coupling, a wake kick on the Schmitt trigger's input stack while vddv rises in about 0.5 ns, and charge injection into series-stack nodes of about 0.1 to 0.4 V. The core's wells on vdd, a slower turn-on of the header switch and capacitance on the worst stack nodes are the next steps.
