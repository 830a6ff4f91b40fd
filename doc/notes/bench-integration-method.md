# False runts from trapezoidal ringing

The first mismatch run of the `ranges` bench reported runt pulses in three samples and one sample that did not oscillate at 0.1 uA in the fast range. A rerun of one of those samples with more nodes saved showed no runt, and the spike output rang by up to 0.1 V after each edge. The runts were artefacts of the trapezoidal integration with a 1 ns step ceiling.

The configuration sets `method=gear` for every bench. The next run of the 30 samples gave no runt, and every sample oscillated at all three currents in both ranges.
