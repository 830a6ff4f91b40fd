# Pulse latch stalled by its own reset

On the first extraction of the drawn core, the slow range at 0.1 uA stopped firing at the fast corner. vmem climbed to 0.63 V and stayed there. In the waveforms the Schmitt trigger's first stage fell slowly through its threshold, the pulse latch began to set, and `fire` rose to only 0.3 to 0.4 V before it fell back. At that level the reset devices on vmem and vout (XMX, XMR, XMF and XM_FLUSH) already conduct at ff and 85 C, so each attempt took about 10 mV off vmem, pulled the trigger's input back below its threshold and released the latch. The schematic fired normally, and adding the extracted ground capacitance of vmem, vout and fire to it as lumped loads did not stop it. Moving the extracted coupling capacitors between `fire` and the latch nodes `held` and `set` to ground made the extracted core fire again, so the cause was the latch's regeneration racing its own reset through about 1 fF of coupling and 35 fF of load on `fire`.

The latch now drives only the internal node `pulse`, which feeds its own feedback gates, and two inverters (MP18 and MN18, then MP19 and MN19) drive `fire` from it. A partial set never reaches the reset devices, because the first inverter does not switch until `pulse` is well past mid-supply, by which time the latch has regenerated. With the buffer inserted into the same extracted netlist, the slow range at 0.1 uA fired twice in 20 us at the fast corner. On the schematic every row of `signoff sim signoff/aucspikecell.toml wake ranges tracking rewake sleep --schematic --samples 0` stayed met at the three corners, except whole_circuit, which waits for the self-test logic.
