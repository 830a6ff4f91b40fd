# Cascode gate level

The cascode gate `vbpc` comes from one diode-connected pfet_01v8 of 0.42 by 19 um (Mcascode), fed by Mcopy (2.5 by 3 um) with a copy of the reference current, 0.1 uA at the typical corner. It sits near vddv minus 1.3 V at every corner, which is the synaptic mirror's cascode source-gate voltage at 2 uA plus about 0.1 V and lies inside the window where all four mirror devices stay saturated (doc/notes/synmirror-cascode-bias.md).

| Corner | vddv minus vbpc | mirror window, all four saturated |
|---|---|---|
| typical | 1.317 V | 1.11 to 1.67 V |
| slow | 1.318 V | 1.17 to 1.35 V |
| fast | 1.300 V | 1.01 to 1.49 V |

The levels in the table were read with L = 20 um, and they were at the end of a 0.6 us run of the whole macro at 2 uA in the fast range, from an ad hoc deck of the schematic netlists at each corner, which is not kept in the project.

Mcopy is 3 um long because at L = 2 um its current follows its drain, which is `vbpc`, and the level spread from minus 43 to plus 47 mV about the typical over the corners, against minus 26 to plus 18 mV with L = 3 um.

Two devices of 0.42 by 20 um in series with a common gate were tried first, for a level near vddv minus 1.45 V as in the first design. The node between them has only junction capacitance and is coupled to the falling gate through 70 fF of channel, so at wake at the fast corner it was driven to minus 30 V in the save-all stress run. One device has no such node, and its level suits the redesigned mirror better at the slow corner.

The device was first 20 um long, the longest that the kit's pfet_01v8 bins reach. At ss that bin fails ngspice's model parameter check (Pclm not positive), which the runs pass only because the model check is switched off, and at tt the same parameter sits at the edge of its range. At L = 19 um the device falls in a bin that is valid at every process corner, and the level moves by about 20 mV.
