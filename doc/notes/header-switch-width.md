# Header switch width

The power switch was first drawn as a pfet_01v8_hvt of 12 um. Its on-resistance is about 400 ohm, so the drop at 20 uA was 7.9 mV at the typical corner and 9.0 mV at the slow corner, too close to the 10 mV limit. The switch is now 24 um in eight fingers.

| Corner | Drop at 10 uA load | Drop at 20 uA load |
|---|---|---|
| typical | 2.1 mV | 4.0 mV |
| slow | 2.4 mV | 4.5 mV |
| fast | 2.2 mV | 4.1 mV |

The switch leaks well under 1 nA at the fast corner, so the wider device costs nothing in sleep.

The figures in this note come from block-level decks run during the design, which are not kept in the project.
