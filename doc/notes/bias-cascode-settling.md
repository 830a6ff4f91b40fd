# Cascode bias settling at 50 nA

The first sizing for the reduced supply current fed the cascode diode 50 nA, as budgeted, through four pfet_01v8 of 0.42 by 20 um in series (one 0.42 by 80 um device), which holds the level of the first design at every corner. It met the branch budget, 0.34 uA in all at the typical corner, but `vbpc` settled far too slowly after a wake.

A diode-connected pfet_01v8 that must drop 1.45 V runs at about 0.45 V of overdrive, so at 50 nA its transconductance is near 0.2 uS. It charges its own 280 fF of gate and the mirror's cascode gates, a time constant near 1.5 us. The kick also empties `vbpc` through Mcopy, whose gate is driven high while the reference starts, and the reference's settling tail holds Mcopy's current up for another 0.2 us. At 0.3 us after the enable edge `vbpc` was 0.25 V against 0.356 V settled, and it came within 10 mV only 2.7 us after the edge (typical corner, block-level deck of the header and the bias). The macro's rate in the first microseconds moved with it, and the model check missed its row.

| Cascode branch | model error | macro at 1.4 uA, fast range | model at 1.4 uA |
|---|---|---|---|
| 50 nA, four devices in series | 9.07 % | 8.408 MHz | 7.646 MHz |
| 0.1 uA, two devices in series | 0.65 % | 7.745 MHz | 7.775 MHz |

The rows come from `signoff sim signoff/aucspikecell.toml model --corner typical --out /tmp/bias/new_model_tt` with the four devices and `--out /tmp/bias/two_model_tt` with the two.

The cascode branch now carries 0.1 uA, which doubles the diode's transconductance, first through two devices of 0.42 by 20 um in series and then through one (doc/notes/bias-cascode-level.md), which halves its gate again. The wake bench at the slow corner gives a first spike at 0.30 us and a rate of 4.48 MHz, as with the first design (`signoff sim signoff/aucspikecell.toml wake --corner slow --out /tmp/bias/two_wake_slow`). The bias then draws 0.395 uA at the typical corner, 0.150 and 0.144 uA in the reference branches and 0.101 uA in the cascode branch, within the 0.4 uA budget but 50 nA over the planned cascode branch. A smaller cascode current needs a diode with less gate for its overdrive.
