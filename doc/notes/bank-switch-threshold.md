# Bank switch threshold

A transmission gate of standard-threshold devices (nfet_01v8 2/0.15, pfet_01v8 4/0.15) does not conduct near mid-rail at the slow corner. At vddv of 1.62 V and vmem of 0.9 V the NMOS has little gate drive left after its body effect, and the pfet_01v8 threshold near 1 V keeps the PMOS off. The gate measured 76 kohm there, a time constant near 90 ns with the bank.

The switch uses nfet_01v8_lvt 8/0.25 and pfet_01v8_lvt 16/0.35 instead. Its worst small-signal resistance is 1.04 kohm at the slow corner, at vmem of 0.9 V. The NMOS length of 0.25 um keeps its off leakage into vmem at 0.28 nA at the fast corner.

The figures in this note come from block-level decks run during the design, which are not kept in the project.
