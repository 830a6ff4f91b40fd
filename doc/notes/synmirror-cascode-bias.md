# Synaptic mirror and its cascode bias

The mirror is a 1:1 cascoded PMOS mirror on vddv. All four devices are pfet_01v8, and each pair has equal W and L and an even finger count, so that the layout can interdigitate M_I with M_D and M_IC with M_DC between dummies.

| Device | W by L (um) | Fingers | Gate area (um2) | Reason |
|---|---|---|---|---|
| M_I, M_D | 24 by 0.5 | 4 | 12 each | W/L 48 keeps `isyn` above 0.5 V at 2 uA at the slow corner, with a gate small enough for a clean wake |
| M_IC, M_DC | 12 by 1 | 2 | 12 each | saturation voltage near 80 mV at 2 uA, for output compliance |

The mirror takes 48 um2 of gate, inside its 150 um2. A first sizing of 48 by 1 um for M_I and M_D (120 um2 in all) woke with a spike at zero input, as doc/notes/synmirror-wake-charge.md records, and the tables below are from that sizing unless they say otherwise. Standard-threshold devices were kept over pfet_01v8_lvt for matching, and the short length for the pin's voltage, as doc/notes/synmirror-pin-voltage.md records. The drain of M_DC on vmem has the same junction area and perimeter as the first mirror's (two fingers share one drain), so vmem gains only M_DC's wider overlap.

## Figures

The pin's voltage is the figure isyn_pin_v of `signoff sim signoff/aucspikecell.toml tracking --corner NAME`, the lowest voltage over both 2 uA windows. The same runs give the peak of vmem at 2 uA in the fast range. The other figures come from a deck of the mirror alone, fed by the bench's synapse sink through an ammeter, biased by the bias block with vddv tied to vdd, with vmem held at 1.1 V, then ramped to vdd at 2 uA to find where the output falls 1 percent short. The copy error is the output current against the current the sink draws. That deck is not kept in the project.

| Corner | isyn_pin_v | Pin at 2 uA, DC | Copy error at 0.1 uA | Copy error at 2 uA | Vdsat of M_D and M_DC | vddv less both, less 0.1 V | Peak of vmem at 2 uA | vmem at 1 percent loss |
|---|---|---|---|---|---|---|---|---|
| typical | 0.804 V | 0.843 V | -0.003 % | -0.005 % | 57 and 86 mV | 1.557 V | 1.202 V | 1.542 V |
| slow | 0.567 V | 0.599 V | -0.012 % | -0.013 % | 53 and 81 mV | 1.387 V | 1.328 V | 1.408 V |
| fast | 1.087 V | 1.144 V | +0.019 % | +0.001 % | 66 and 98 mV | 1.716 V | 0.990 V | 1.633 V |

The pin's lowest voltage sits about 30 mV under its DC level, because each reset of vmem couples through the output branch onto the gate node. The compliance budget holds at the slow corner with 59 mV to spare, 1.328 V of peak against 1.387 V.

The mismatch of the copy at 1 uA at the typical corner is 2.1 percent sigma over 200 samples of the mirror alone, against 1.8 percent for the first mirror's 3 by 5 um devices, since the wide devices run near weak inversion. On the whole macro `signoff sim signoff/aucspikecell.toml ranges --corner typical --samples 30` gives a fast-range rate sigma of 5.36 percent of the mean, against 5.29 percent with the first mirror, inside the row rate_sigma's 10 percent. The bench's own sink now sits at a higher drain voltage and draws about 3 percent more current at 2 uA than it did on the first mirror (2.023 against 1.964 uA at the typical corner), which moves the rates a little. At the fast corner `signoff sim signoff/aucspikecell.toml ranges --corner fast --samples 0` gives a fast-range rate of 8.39 MHz and a period ratio of 8.52, against 8.26 MHz and 8.59 on the first mirror, because a larger current gives the pulse's dead time a larger share of the fast period.

## Cascode bias

The lower edge of vddv minus vbpc is set by M_I: the input cascode's source-gate voltage at 2 uA plus M_I's saturation voltage. Below it the copy collapses within a few tens of millivolts (at the typical corner, -0.9 percent at 1.05 V and -31 percent at 1.01 V). The upper edge at the slow corner is set by M_DC, whose gate must stay high enough to keep it saturated at the peak of vmem. The table gives vddv minus vbpc in volts. The windows come from a deck of the mirror alone with vbpc from an ideal source, vmem at 1.1 V and at the corner's peak (1.33, 1.20 and 0.99 V at 2 uA, 1.15, 0.98 and 0.74 V at 0.1 uA), at 0.1 and 2 uA.

| Corner | Bias block as built | Preferred | All four devices saturated | Copy within 1 percent |
|---|---|---|---|---|
| typical | 1.446 | 1.20 | 1.11 to 1.67 | 1.07 to 1.80 |
| slow | 1.426 | 1.25 | 1.17 to 1.35 | 1.16 to 1.60 |
| fast | 1.475 | 1.12 | 1.01 to 1.49 | 0.93 to 1.82 |

The preferred level is the cascode's source-gate voltage at 2 uA plus about 0.13 V, which a diode-connected pfet_01v8 follows over the corners. The level the bias block gives today serves. It lies inside the copy window at every corner, and the figures above were taken with it. At the slow corner it lies above the saturation window, so M_DC leaves saturation as vmem nears the trip, but M_D stays saturated and the output is still within 1 percent up to 1.408 V, above the 1.328 V peak. At the preferred level that point moves to 1.464 V.

A bias with 50 nA in its cascode-bias branch cannot keep today's diode. A 0.42 by 8 um pfet_01v8 diode at 50 nA gives 1.09, 1.05 and 0.96 V at the slow, typical and fast corners, below the slow corner's lower edge, where M_D drops out of saturation and the copy at the slow corner's peak of vmem loses 6 percent. A 0.42 by 20 um diode, the longest the kit models, gives 1.19, 1.16 and 1.08 V, inside every window but only 20 mV above the slow corner's lower edge. A pfet_01v8_hvt diode of 0.42 by 8 um gives 1.21, 1.14 and 1.03 V.
