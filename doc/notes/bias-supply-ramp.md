# Reference start-up on a slow supply ramp

With a pfet_01v8 mirror, whose threshold is about 1 V, the start-up timer charged and released the kick while vddv was near 1.05 V, before the core could conduct. The reference then grew from a few nanoamperes on its own loop gain and entered its 10 percent band 0.83 us after vdd passed 90 percent of its ramp (ss, 1.62 V, 0 C, resistors low).

The mirror pair and the timer charging device are now pfet_01v8_lvt. The core conducts from about 0.8 V, so the reference is in its band by the time vdd reaches 0.9 to 1.3 V on the 10 us ramp, at every corner and crossing corner. The timer device must stay lvt like the mirror, because it holds the timer at vddv with the reference current after the kick.

The figures in this note come from block-level decks run during the design, which are not kept in the project.
