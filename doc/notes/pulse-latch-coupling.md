# Pulse latch stalled by its own reset

On the first extraction of the drawn core, the slow range at 0.1 uA stopped firing at the fast corner. vmem climbed to 0.63 V and stayed there. In the waveforms the Schmitt trigger's first stage fell slowly through its threshold, the pulse latch began to set, and `fire` rose to only 0.3 to 0.4 V before it fell back. At that level the reset devices on vmem and vout (XMX, XMR, XMF and XM_FLUSH) already conduct at ff and 85 C, so each attempt took about 10 mV off vmem, pulled the trigger's input back below its threshold and released the latch. The schematic fired normally, and adding the extracted ground capacitance of vmem, vout and fire to it as lumped loads did not stop it. Moving the extracted coupling capacitors between `fire` and the latch nodes `held` and `set` to ground made the extracted core fire again, so the cause was the latch's regeneration racing its own reset through about 1 fF of coupling and 35 fF of load on `fire`.

The latch now drives only the internal node `pulse`, and two inverters (MP18 and MN18, then MP19 and MN19) drive `fire` from it. A partial set never reaches the reset devices, because the first inverter does not switch until `pulse` is well past its metastable level. With the buffer inserted into the same extracted netlist, the slow range at 0.1 uA fired twice in 20 us at the fast corner.

In the first form of the buffer the latch's own hold devices (MP11 and MN11) stayed on `pulse`. The 30 mismatch samples of the `ranges` bench on the schematic then gave one sample with three spikes of 0.9 ns at 2 uA in the fast range. There the latch had only half set when the buffer had already driven `fire` to the rail, the reset pulled vout down and removed the set before the latch held itself, and the pulse collapsed. MP11 and MN11 are now driven from `fire`, so the loop that holds the latch closes through the buffer, and once `fire` is up the latch is held until the delay line clears it. The same 30 samples then gave no short pulse, every sample oscillated in both ranges, and the period ratio spread over 10.16 to 10.32 (`signoff sim signoff/aucspikecell.toml ranges --schematic --corner typical`). Without the buffer, the schematic with its wire-load estimates removed had already failed to oscillate in the fast range in one of the 30 samples of the same run.

With the buffer in the extracted core, the fast range at 2 uA gave an extra spike about 33 ns after some of the spikes at the slow corner, so the last two periods differed and the range no longer counted as oscillating. After a pulse vout sits at 0 V, and the first stage of the Schmitt trigger pulls `trip` back up only through its long PMOS stack, which took about 30 ns to reach the threshold of the `set` inverter. The delay line had already cleared itself by then, so `set` was still high when `expired` fell, and the latch fired again. MP20 now pulls `trip` to vddv while `idle`, the complement of `fire`, is low, that is for the length of the pulse, so `set` is gone before the delay line clears and the next spike waits for the membrane. The contention with the first stage's NMOS lasts only until vout has fallen, about a nanosecond into the pulse. The extracted netlist with MP20 added gave no extra spike over the whole tracking bench at the slow corner. MP20 was first gated from `pulse_bar`, inside the buffer. It then acted on a partial set before `fire` was up to hold the latch, removed `set` and released the latch again, and one of the 30 mismatch samples stalled in the slow range at 0.1 uA. Gated from `idle`, it acts only once `fire` holds the latch, and all 30 samples oscillated in both ranges with no short pulse (`signoff sim signoff/aucspikecell.toml ranges --schematic --corner typical`).
