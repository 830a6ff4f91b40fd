# Cascode gate level

The cascode gate `vbpc` sits one PMOS source-gate voltage plus about 0.2 V below vddv. It comes from a diode-connected pfet_01v8 of 0.42 by 40 um, drawn as two devices of 0.42 by 20 um in series with a common gate (Mcascode1 and Mcascode2), because the kit's pfet_01v8 model has no bin beyond L = 20 um. Mcopy (2.5 by 3 um) feeds it a copy of the reference current, 0.1 uA at the typical corner.

A pfet_01v8 of 3 by 3 um needs 1.17 V of source-gate voltage at 1 uA and 1.25 V at 2 uA at the typical corner, so `vbpc` lands near vddv minus 1.45 V rather than the vddv minus 0.75 V first planned. That figure fits pfet_01v8_lvt, which needs 0.65 V at 1 uA and 0.74 V at 2 uA.

| Corner | vddv | vbpc | vddv minus vbpc | first design | pfet_01v8 3 by 3 um at 2 uA |
|---|---|---|---|---|---|
| typical | 1.798 V | 0.351 V | 1.447 V | 1.446 V | 1.25 V |
| slow | 1.618 V | 0.178 V | 1.440 V | 1.426 V | 1.30 V |
| fast | 1.978 V | 0.532 V | 1.446 V | 1.475 V | 1.17 V |

The first design drew 0.5 uA through one 0.42 by 8 um device. The level is set by the diode's W/L against the copy current. At 0.1 uA and the typical corner one 0.42 by 20 um device gives 1.28 V, two in series 1.44 V and three 1.57 V, so a level between these steps is reached with the copy's width. Mcopy is 3 um long because at L = 2 um its current follows its drain, which is `vbpc`, and the level spread from minus 43 to plus 47 mV about the typical over the corners, against minus 26 to plus 18 mV with L = 3 um (50 nA copies, the first design spread from minus 20 to plus 29 mV).

If the mirror is built from pfet_01v8_lvt, the diode should become pfet_01v8_lvt too, sized for about 0.9 V at 0.1 uA.

The figures in this note come from block-level decks of the header and the bias, with 180 kohm and 300 fF on vddv and 150 fF on `vbpc`, read 5 us after the enable edge. They are not kept in the project.
