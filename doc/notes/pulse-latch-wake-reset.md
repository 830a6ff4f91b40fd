# Pulse latch woken set

The first wake after power-up could send a full pulse on `spike` 3 to 5 ns after `en`, before the membrane had charged. The pulse latch (`held`, `pulse`) is on vddv, which the header's discharge device holds at 0 V in sleep. `pulse` then floats, and the supply ramp left it at up to about 0.4 V on the extracted core, so in some mismatch samples the latch resolved set as vddv rose. `hold` only blocks `set` and resets the latch through it while `fire` is low, and the isolation gate passes `fire` whatever `hold` is, so that a pulse in flight at sleep entry ends whole. A latch that woke set therefore reached `spike` as a full pulse, ended by the delay line as usual. The benches all started from a DC operating point, and wakes that follow firing find `pulse` discharged, so none of them showed it.

The `powerup` bench ramps vdd from 0 V in 50 ns with `en` low, drives `en` and `range` from kit buffers and raises `en` 2 us later with the sink on at 1 uA in the fast range. It counts spike pulses that begin between the end of the ramp and 10 ns after `en`. On the core before the fix it counted these pulses.

| Corner | Mismatch samples | Samples with a pulse after `en` |
|---|---|---|
| typical | 70 | 6 (samples 8, 16, 21, 36, 40 and 44) |
| slow | 10 | none |
| fast | 10 | 3 (samples 1, 4 and 8) |

The figures are from `signoff sim signoff/aucspikecell.toml powerup --samples N` at each corner, on the extracted core. With `en` driven through the 1 kOhm of the other benches' pin fixture, the same 30 typical samples gave no pulse, so the bench keeps the sharp edge of a kit buffer.

The Schmitt trigger now has a wake reset. MN46 pins `pulse` to vss while the node `unpowered` is high. MP45 and MN45 form an inverter on vdd whose input is vddv, so `unpowered` is high while vddv is down and falls once it is up. MN45 is 2 um long and discharges the gate capacitor MCU (W 1, L 3), which holds the reset about a nanosecond past the rise of `held`, so the latch has regenerated in its reset state before MN46 lets go. A pulse in flight at sleep entry keeps the switch on and vddv up, so the reset never acts on it. In normal firing `unpowered` stays at 0 V and MN46 adds only its drain to `pulse`.

Two forms were tried on the extracted netlist with the devices added by hand. MN45 of L 4 um with no capacitor held the reset long enough, but as MP45 turned off, vddv's edge lifted the floating `unpowered` 180 mV above vdd, which would have raised node_excursion at the typical corner by more than a tenth, so it was not drawn. MN45 of L 0.5 um with no capacitor kept `unpowered` within the rails but let go before `held` was up, and `pulse` rose to 0.46 V before the latch pulled it back. With MCU the overshoot was 15 mV and `pulse` stayed below 40 mV after `en` in every sample.

On the redrawn core (DRC and LVS clean, area unchanged) the same runs gave no pulse after `en` in any of the 70 typical, 10 slow and 10 fast samples. The rows powerup_spikes and powerup_spikes_mismatch hold the bench at the three corners and in the 30 typical samples.

While vdd itself ramps, `spike` rose by up to 0.54 V in 40 of the 70 typical samples and by up to 0.61 V in the slow and fast samples, about 30 ns into the ramp, on the core with the wake reset. The bench's window begins at the end of the ramp, so these are not counted, and their cause has not been looked into.
