# N-wells of the gated blocks

Every pfet of the gated blocks (bias, synaptic mirror, bank and Schmitt trigger) had its n-well on vddv. At sleep entry the header discharges vddv from 1.98 V to 0 V in a few nanoseconds, and a node between two pfets that are both off, such as the range latch's pull-up node in the bank or the pulse gate's pull-up nodes in the Schmitt trigger, follows its well down through its junction capacitance. In the stress bench at the fast corner on the schematic core the bank's pull-up node reached minus 1.32 V and the pulse gate's minus 1.07 V, so the pfets above them saw 3.3 V from gate to source, and the mirror's cascode gate `vbpc` fell to minus 0.47 V through the cascodes' channels (`signoff sim signoff/aucspikecell.toml stress --corner fast --schematic`).

With every n-well of those blocks on vdd, which stays up in sleep, the same run showed none of these nodes beyond 100 mV at sleep entry. In normal operation vddv is within a few millivolts of vdd, so the devices see no body bias, and in sleep the wells reverse-bias the sources and drains.

The bias and the synaptic mirror now have their wells on vdd, and the mirror gained a vdd port for it. The bank and the Schmitt trigger keep their wells on vddv, because the drawn core routes no vdd to the rows beside the MIM array, so their floating pull-up nodes still fall below ground at sleep entry. Their wells move to vdd when the core is next redrawn.
