# Capacitance of vmem in the drawn core

The architecture budgets 5 fF of layout capacitance on vmem, because each femtofarad there lengthens the fast period more than the slow one and brings the slow-to-fast period ratio toward 8 at the fast corner. The drawn core misses that budget. Its extraction in `signoff run signoff/core.toml` puts 16.6 fF of coupling capacitance on vmem, against the 3 fF that the cell body's schematic had estimated. An AC run at vmem = 0.5 V in the fast range at the fast corner, comparing the extracted core with its LVS schematic, gave about 16.5 fF more on vmem.

Most of it is not routing. About 5.9 fF is the edge of the membrane's own MIM unit, measured by removing the unit from the extraction, and about 2.9 fF is the coupling between the interleaved source and drain fingers of the bank switch. The rest is M_N's gate loop, the drains of XMX, XMHM and XMC, and the strap, which already runs on met2 over the shortest path from M_N's gate to the membrane, the bank switch and the vmem port. Two drawing passes took the coupling from 17.1 fF to 16.6 fF. Going further needs a smaller membrane contact or a different switch, not a different route. The same extraction puts 0.46 fF of coupling between `fire` and vmem and none between `spike` and vmem.

The rows see the capacitance through the period ratio. On the extracted core it is 8.59 at the fast corner, which still meets the row, and every other row that is built holds (`signoff run signoff/aucspikecell.toml`, the run of `make signoff`). The capacitance stays on the pending list as vmem_wiring.
