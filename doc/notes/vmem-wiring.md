# Capacitance of vmem in the drawn core

The architecture budgets 5 fF of layout capacitance on vmem, because each femtofarad there lengthens the fast period more than the slow one and brings the slow-to-fast period ratio toward 8 at the fast corner. The drawn core misses that budget. The `vmem` bench of `signoff run signoff/core.toml` sums every extracted capacitor that touches vmem and gives 17.09 fF in the present drawing, against the 3 fF that the cell body's schematic had estimated. The row vmem_wiring of that configuration holds it to the budget. An AC run at vmem = 0.5 V in the fast range at the fast corner, comparing the extracted core with its LVS schematic, gave about 16.5 fF more on vmem.

Most of it is not routing. About 5.9 fF is the edge of the membrane's own MIM unit, measured by removing the unit from the extraction, and about 2.9 fF is the coupling between the interleaved source and drain fingers of the bank switch. The rest is M_N's gate loop, the drains of XMX, XMHM and XMC, and the strap, which already runs on met2 over the shortest path from M_N's gate to the membrane, the bank switch and the vmem port. The membrane unit's edge and the switch's fingers alone come to about 8.8 fF, so the budget cannot be met with this membrane unit and this switch, whatever the route. Three drawing attempts were made. The first two passes took the coupling from 17.1 fF to the present layout, which the `vmem` bench puts at 16.69 fF. A third attempt widened the pitch between the rows of the MIM array from 8.0 to 9.0 um, to part the membrane from the bank unit above it. In `signoff run signoff/core.toml` on a copy of the project with that pitch, it gave 16.63 fF and broke the stacked units' spacing rules (cap2m.2b, cap2m.11 and met4.5a), so it was not kept. Going further needs a smaller membrane contact or a different switch, not a different route. That drawing put 0.46 fF of coupling between `fire` and vmem and none between `spike` and vmem. The AC comparison, the split into the membrane's edge and the switch's fingers, and the 17.1 fF of the first pass come from decks and extractions run during the drawing, which are not kept in the project.

The rows see the capacitance through the period ratio. On the extracted core it is 8.59 at the fast corner, which still meets the row, and every other row that is built holds (`signoff run signoff/aucspikecell.toml`, the run of `make signoff`). The row stays on the pending list as core:spec:vmem_wiring.

The repaired cell body and bank raised the figure from 16.69 fF to 17.09 fF. M_C is now 4 um wide, so its source (`discharge`) runs beside its drain on vmem for the whole width. That coupling is 0.76 fF, against 0.19 fF for the old 0.42 um device, after the device's metal1 was cut to a fifth of its width (0.91 fF with full metal). The seventh stacked unit sits over the bank unit next to the membrane, and the coupling to the bank's plate rose from 3.87 fF to 3.96 fF. The rest of the routing is unchanged in kind. The same extraction puts 0.15 fF between `fire` and vmem, 0.01 fF between `clear` and vmem and none between `spike` and vmem. The fast-range rate of the extracted core is 4.41 MHz at the typical corner. The totals and the rate come from `signoff run signoff/core.toml`, the split by net from the capacitors on vmem in build/extracted/core.spice, and the figures of the old drawing from `signoff extract signoff/core.toml core` on a copy of the project with the previous layout script, which is not kept.

The core with sixteen bank units and the leak device ML gives 17.45 fF in `signoff run signoff/core.toml`, 0.36 fF above the drawing before it. ML stands turned a quarter in the gap between the MIM array and the rows beside it, with its drain on the vmem track at the foot of the vmem port, so vmem gains only a short stub; its gate leaves on metal1 on the side away from the vmem strap, because metal3 in that gap would come within 1.34 um of the membrane's capm. The extraction puts 0.22 fF between vleak and vmem. The sixteenth bank unit stands in a column of its own at the far end of the array from the membrane and adds nothing on vmem. The same run gives a fast-range rate of 5.81, 4.34 and 8.07 MHz on the extracted core at the typical, slow and fast corners.

The core with the pulse path redrawn as two row pairs under the MIM array, MHC and MCD at the end of the cell body row and M_HOLD_P2 at W 1.26 gives 17.38 fF in `signoff run signoff/core.toml`, 0.07 fF below the drawing before it. Of the pulse path's nets only `fire` (0.08 fF) and the trigger's inner nodes (under 0.02 fF) touch vmem in build/extracted/core.spice of that run; vout's 0.70 fF is M_N's own source beside its gate, and `spike` has none. The same run gives a fast-range rate of 5.73, 4.38 and 8.05 MHz at the typical, slow and fast corners.
