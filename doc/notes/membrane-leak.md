# Leak on the membrane

Once the input stops, the synaptic mirror keeps delivering the charge stored on its gate, a current of about C_g n U_T / t that falls only as one over the time since the stop. Nothing discharged vmem between pulses, so the membrane crept up and fired a spike 12 us after the stop at the slow corner and 30 us after it at the fast corner, with 2 us of input at 1 uA before the stop.

The cell body now has the leak device ML, an nfet_01v8 of W 0.42 and L 16 um from vmem to vss, with its gate on the bias's port `vleak`, which is the gate of the reference's nmos diode. It copies the reference's current at a ratio of about one in fifty, so the leak tracks the reference over the corners. Above the leak's current the cell has no DC point below its trip level, and an input below it gives no spike.

The `silence` bench runs the macro for 2 us at 1 uA in the fast range, turns the bench's sink off with a 1 ns edge and runs 60 us more. A second header, bias and core in the same deck hold vmem at 0.4 V, half the lowest trip level, with no input, and the current they draw from it is leak_na. That current is the leak device's together with every other path off vmem.

| Corner | Spikes after the stop | Last one after the stop | Runt pulses | leak_na |
|---|---|---|---|---|
| typical | 0 | none | 0 | 5.15 nA |
| slow | 0 | none | 0 | 4.25 nA |
| fast | 1 | 0.07 us | 0 | 6.36 nA |

The figures are from `signoff sim signoff/aucspikecell.toml silence --schematic` on the landed schematics. The spike at the fast corner comes while the membrane is still charging from the input's last microseconds, well inside the 5 us that the row allows. A first run held vmem at 0.6 V, which lies above the trip level at the fast corner (vmem peaks at 0.82 V there), and the held core fired on every pulse and drew 2.1 uA from the source, so the held level moved to 0.4 V.
