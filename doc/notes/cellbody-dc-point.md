# Cell body DC point and the choice of reset

The plain cell body (M_N, M_C, M_T and M_R at the published aspect ratios, the membrane on vmem and an ideal 1 uA charging current) has a DC point at which M_C sinks the whole input. The loop was broken at the gate of M_C at that point, with a 1 GH inductor closing it for DC and a 1 F capacitor injecting the test signal, and a replica gate loading vclamp. Seven configurations were run in both ranges (105 fF and 1.4 pF on vmem) by `make study` at the typical corner.

| Far plate | Gate of M_T | Gate of M_R | vmem at DC (V) | Loop gain at 180 degrees, fast | Slow |
|---|---|---|---|---|---|
| vss | vout | vclamp | 1.870 | phase never reaches 180 | phase never reaches 180 |
| vss | vout | vout | 2.340 | 0.0028 | 0.0002 |
| vss | vddv | vddv | 1.369 | 0.0037 | 0.0003 |
| vout | vout | vclamp | 1.870 | phase never reaches 180 | phase never reaches 180 |
| vclamp | vout | vclamp | 1.870 | phase never reaches 180 | phase never reaches 180 |
| vout | vddv | vddv | 1.369 | 0.0154 | 0.0148 |
| vclamp | vddv | vddv | 1.369 | phase never reaches 180 | phase never reaches 180 |

The best figure is 0.0154, more than a hundred times short of the required gain of 2. The cause is the pole of the membrane. M_C's transconductance at 1 uA is at most about 38 uS, which with the membrane puts the integrator's unity gain near 50 Mrad/s in the fast range and ten times lower in the slow range, while the poles at vout and vclamp lie above 1 Grad/s. Every DC point also lies at or above the compliance of a cascoded mirror on 1.8 V, so with the real mirror the plain cell settles at the mirror's ceiling after its first spike.

The loop gain above was taken with the membrane on vmem. The cell can also be built with the capacitance elsewhere, which moves the dominant pole away from M_C's integrator. `make study` therefore runs two more placements from a transient of 40 us after the input steps up from zero, with the gates of M_T and M_R as in the first configuration above. In the first, the capacitor sits on vout and vmem, the gate of M_N, keeps only its device parasitics. In the second, the capacitor sits on vclamp. Each placement runs in both ranges (105 fF and 1.4 pF) at 0.1, 1 and 2 uA. The first placement also runs at 26 fF and 420 fF at 1 uA, and with the 1.3 pF bank on the gate beside 105 fF on vout. Both placements then run at 1 uA and 105 fF with the other five connections of the two gates. A cell counts as oscillating when vout swings by more than 10 mV over the last 20 us with at least three crossings of its mid level.

| Placement | Cases | vout swing over the last 20 us | Period |
|---|---|---|---|
| capacitor on vout, gate with parasitics | both ranges, 0.1, 1 and 2 uA, and 26 fF and 420 fF at 1 uA | under 0.01 mV | none |
| capacitor on vout, bank on the gate | 0.1, 1 and 2 uA | 45 mV at 0.1 uA, under 0.01 mV at 1 and 2 uA | none |
| capacitor on vclamp | both ranges, 0.1, 1 and 2 uA | under 0.01 mV | none |
| either node, other gate connections | 1 uA, 105 fF, five connections each | under 0.01 mV | none |

In every case the cell settled at a DC point, so no period could be taken and no scaling of the period with the capacitance could be measured. The 45 mV at 0.1 uA with the bank on the gate is vmem still charging the bank at the end of the run, with no crossing of its mid level. A limit cycle of 50 to 130 mV on vout, near-sinusoidal with a period that grows about as the square root of the capacitance on vout, has been reported for the first two placements from runs outside the project. These runs do not reproduce it. Even that cycle would be a small-signal oscillation around the DC point, far short of the rail-to-rail swing that the Schmitt trigger needs, and it was reported to stop with the bank on the gate.

The reset was therefore moved to the Schmitt trigger. The output `fire` drives a reset NMOS on vmem (MX), the gate of M_R, and a switch (MF) in series with M_C, so nothing discharges vmem between firings and there is no DC point below the trip level. The pulse ends by itself. M_R is weaker than M_N, so vout falls below the lower threshold only after MX has emptied vmem, and the membrane starts each integration from about 0 V. The bank's plate reset is driven by `fire` as well, so the slow range starts from an empty bank too. What remains to guard is the trip level, which the row trip_margin holds (the cell body's output with the membrane at its ceiling must exceed the rising threshold by 100 mV at 0.1 and 2 uA).
