# Cascode gate level

The cascode gate `vbpc` sits one PMOS source-gate voltage plus about 0.2 V below vddv. It comes from a weak diode-connected pfet_01v8 (0.42 by 8 um) carrying a 0.5 uA copy of the reference current.

A pfet_01v8 of 3 by 3 um needs 1.17 V of source-gate voltage at 1 uA and 1.25 V at 2 uA at the typical corner, so `vbpc` lands near vddv minus 1.45 V rather than the vddv minus 0.75 V first planned. That figure fits pfet_01v8_lvt, which needs 0.65 V at 1 uA and 0.74 V at 2 uA.

| Corner | vddv | vbpc | vddv minus vbpc | pfet_01v8 3 by 3 um at 2 uA |
|---|---|---|---|---|
| typical | 1.798 V | 0.352 V | 1.45 V | 1.25 V |
| slow | 1.618 V | 0.191 V | 1.43 V | 1.30 V |
| fast | 1.978 V | 0.503 V | 1.47 V | 1.17 V |

If the mirror is built from pfet_01v8_lvt, the diode should become pfet_01v8_lvt too, sized for about 0.9 V at 0.5 uA (0.42 by 4 um gives 0.89 V at the typical corner).

The figures in this note come from block-level decks run during the design, which are not kept in the project.
