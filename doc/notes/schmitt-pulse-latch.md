# Runt pulses at low input current

With the reset driven straight from the Schmitt trigger, the tracking bench at the typical corner gave spikes of 0.9 to 1.4 V at 0.1 uA, and a slow-range period at 0.1 uA of about half the expected one. At a slow input ramp the Schmitt trigger regenerates slowly, while the reset empties vmem in about a nanosecond. vout fell back before `fire` had reached the rail, so the pulse ended early and left charge on the bank.

The Schmitt trigger now sets a reset-dominant NOR latch whose output is `fire`. A chain of four inverters with 2 um channels clears it about 7 ns later at the typical corner. A partial set still gives a full pulse, and the pulse lasts long enough to empty the membrane and the bank. The rerun gave full-swing pulses of 7 ns at every current in both ranges.
