# Voltage of the isyn pin

The first mirror held the `isyn` pin one source-gate voltage of M_I below vddv. With M_I and M_D at 3 by 5 um (W/L 0.6) that voltage was about 1.4 V at 2 uA at the slow corner, so the pin sat at 0.21 V, the bench's own synapse sink lost 3.6 percent of its current, and a cascoded NMOS sink in the tile could not have worked. The row isyn_pin of `signoff/aucspikecell.toml` now holds the pin at 0.5 V or more at 2 uA at every corner. On the first mirror, `signoff sim signoff/aucspikecell.toml tracking --corner slow` gives isyn_pin_v = 0.213 V, and the typical and fast corners give 0.434 V and 0.678 V.

The pin's lowest voltage is not its DC level. Each reset of vmem couples through M_DC and M_D onto the gate node and pulls the pin down by about 30 mV for a few nanoseconds, so a sizing needs about 0.53 V of DC level at the slow corner to pass the row.

The mirror devices were first widened at L = 2 um. At W/L 12 (24 by 2 um) the pin reached only 0.508 V at 2 uA at the slow corner with an ideal sink, and W/L 20 (40 by 2 um) 0.533 V, with no margin for the reset dips. Longer devices are worse: at the same W/L 16 the pin at the slow corner is 0.546 V at L = 1 um, 0.522 V at L = 2 um and 0.516 V at L = 3 um, because the kit's pfet_01v8 threshold rises with length. pfet_01v8_lvt would leave the pin near 0.9 V, but its threshold mismatch coefficient is 10.9 mV um against 5.86 mV um for pfet_01v8 (the kit's models_global), which nearly doubles the mirror's share of the rate sigma at the same area.

The fix is pfet_01v8 at 48 by 1 um (W/L 48, four fingers) for M_I and M_D, which puts the pin's DC level at 0.598 V at 2 uA at the slow corner and keeps the current mismatch at 2.1 percent at 1 uA. The row then reads 0.567 V at the slow corner (`signoff sim signoff/aucspikecell.toml tracking --corner slow`). The devices were later shortened to 24 by 0.5 um at the same W/L, for a smaller gate (doc/notes/synmirror-wake-charge.md), and the row then read 0.616 V at the slow corner with the schematic core (`signoff sim signoff/aucspikecell.toml tracking --corner slow --schematic`). The sweeps of W and L come from block-level decks of the mirror alone with an ideal sink and a fixed cascode gate, which are not kept in the project.
