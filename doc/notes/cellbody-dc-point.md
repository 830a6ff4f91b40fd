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

The reset was therefore moved to the Schmitt trigger. The output `fire` drives a reset NMOS on vmem (MX), the gate of M_R, and a switch (MF) in series with M_C, so nothing discharges vmem between firings and there is no DC point below the trip level. The pulse ends by itself. M_R is weaker than M_N, so vout falls below the lower threshold only after MX has emptied vmem, and the membrane starts each integration from about 0 V. The bank's plate reset is driven by `fire` as well, so the slow range starts from an empty bank too. What remains to guard is the trip level, which the row trip_margin holds (the cell body's output with the membrane at its ceiling must exceed the rising threshold by 100 mV at 0.1 and 2 uA).
