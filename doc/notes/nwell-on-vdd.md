# N-wells of the gated blocks on vdd

Every pfet of the gated blocks (bias, synaptic mirror, bank and Schmitt trigger) had its n-well on vddv. At sleep entry the header discharges vddv from 1.98 V to 0 V in a few nanoseconds, and a node between two pfets that are both off, such as the range latch's pull-up node in the bank or the pulse gate's pull-up nodes in the Schmitt trigger, follows its well down through its junction capacitance. In the stress bench at the fast corner on the schematic core the bank's pull-up node reached minus 1.32 V and the pulse gate's minus 1.07 V, so the pfets above them saw 3.3 V from gate to source, and the mirror's cascode gate `vbpc` fell to minus 0.47 V through the cascodes' channels (`signoff sim signoff/aucspikecell.toml stress --corner fast --schematic`).

Every n-well of those blocks is now tied to vdd, which stays up in sleep. The bank and the synaptic mirror gained a vdd port for it. In normal operation vddv is within a few millivolts of vdd, so the devices see no body bias, and in sleep the wells reverse-bias the sources and drains. The same run then showed none of these nodes beyond 100 mV at sleep entry, and the trip margin of the loop bench was 1014 mV at the typical corner.
