# Slow-to-fast period ratio

The first `ranges` run at the typical corner, with a bank of eleven 105 fF units, gave a period ratio of 8.72 and 8.58 to 8.82 over the 30 samples. That was inside the limits of 8 to 12 but left little margin. The fast range carries about 0.3 units of device and wire capacitance on vmem besides the membrane, and its pulse and Schmitt delay take a larger share of the short period, both of which pull the ratio below the ratio of the capacitors.

The bank was raised to thirteen units (seven of the first MIM and six of the second stacked above them). The rerun gave 10.03 at the typical corner and 9.95 to 10.12 over the samples.
