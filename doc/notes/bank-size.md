# Slow-to-fast period ratio

The first `ranges` run at the typical corner, with a bank of eleven 105 fF units, gave a period ratio of 8.72 and 8.58 to 8.82 over the 30 samples. That was inside the limits of 8 to 12 but left little margin. The fast range carries about 0.3 units of device and wire capacitance on vmem besides the membrane, and its pulse and Schmitt delay take a larger share of the short period, both of which pull the ratio below the ratio of the capacitors.

The bank was raised to thirteen units (seven of the first MIM and six of the second stacked above them). The rerun gave 10.03 at the typical corner and 9.95 to 10.12 over the samples.

Fourteen units later gave 8.74 at the fast corner on the extracted core, and a crossing of slow transistors, 1.62 V, 85 C and the MIM at its low extreme gave 7.76. The ratio is (k + x) / (1 + x), with k the ratio of the slow-range to the fast-range capacitance and x the dead time over the fast charging time, and at that crossing x is 0.31. Holding the ratio above 8.3 there needs k of at least 8.3 + 7.3 x, about 10.6, so the bank now has sixteen units, eight of the first MIM and eight of the second stacked over them. The schematic with the wire estimates removed gives 11.59, 11.60 and 10.59 at the typical, slow and fast corners (`signoff sim signoff/aucspikecell.toml ranges --schematic --samples 0`). The extracted core's 17 fF on vmem brings each of them down, and the figures of the sign-off run are in the README.
