# Pulse timed by the delay line

The pulse latch used to reset once `clear` was high and the Schmitt trigger had fallen, so the pulse lasted until the trigger's node `trip` had recovered through its 2 um pmos stack. Its width followed the fall of vout. At the slow corner the first pulse after the input stopped was 12 ns wide and a pulse after a range change 15 ns, against 31 ns in steady firing on the extracted core.

The pulse now ends at the delay line. `fire` runs through three current-starved stages. The second gives `clear` about 2.8 ns into the pulse at the typical corner, which turns on M_R and pulls vout down. While `clear` is high the minimum pfet MP20 lifts `trip`, so the trigger is back low about 0.3 ns after vout has fallen, instead of 5 ns later. The third stage, with its long devices at L 3.3 um, gives `expired`, and MN10 then passes the trigger's output `set` onto the latch node `pulse`. The pulse therefore ends when `expired` rises, provided the trigger has fallen, and the latch sets again only on a new rise of `set`. MP20 is too weak to override the trigger while vout is still above the falling threshold, so a vout that is slow to fall lengthens the pulse and cannot fire it twice.

| Corner | Width before | Width now | Trigger low after `fire` rises | Period at 1 uA before | Period now |
|---|---|---|---|---|---|
| typical | 8.72 ns | 8.54 ns | 3.10 ns | 135.93 ns | 135.87 ns |
| slow | 15.63 ns | 13.58 ns | 4.97 ns | 179.90 ns | 177.89 ns |
| fast | 6.27 ns | 6.08 ns | 2.15 ns | 95.81 ns | 95.80 ns |

The widths are the fourth pulse at 1 uA in the fast range, from decks of the macro's schematics with 50 ps steps run during the design and not kept. The dead time is no longer than before at any corner.

`hold` blocks `set` at the trigger's output gate (MP7 and MN7). While `fire` is low, a blocked `set` leaves `held` high, and `held` holds the latch reset, so `hold` resets the latch only while `fire` is low and needs no reset device of its own. A pulse that has set before `hold` arrives runs its whole width, and the header keeps vddv up until `fire` falls. The isolation gate on vdd takes `block`, the NOR of `hold_bar` and `fire` computed on vdd, so `spike` is held low in sleep, when every vddv node reads 0 V, and while `hold` is asserted with `fire` low.

## Failures on the way

A second latch that held the pulse reset after expiry until `held` rose, in place of the trigger's own state, flipped from reset to set within one time step of the benches' 1 ns step, with no input moving, and the `typical` bench showed a second pulse 8.7 ns after each pulse at the typical corner (`signoff sim signoff/aucspikecell.toml typical --corner typical --schematic`). Passing `set` itself onto `pulse` leaves no state to flip.

With the reset as a stack of two nfets on `expired` and `set_bar`, the node between them floated while `set_bar` fell at the start of each pulse and was kicked to minus 0.39 V by the channel charge of the lower device. MN10 alone, passing `set`, has no inner node.

The long nfets of the starved stages had their gates on vddv. At sleep entry their channels followed vddv down and took `expired` and `late` 0.54 V and 0.47 V below vss. Their gates are now on vdd.

With the latch's pull-up ordered `held` at the rail and the pair on `expired` and `set_bar` at the output, the node between them reached 137 to 189 mV beyond the rails. The pair now sits at the rail and the `held` device at the output.

Without MP20 the pulse still ended when the trigger fell, 8.7 ns into the pulse at the typical corner, because `trip` recovers only through the trigger's long pmos stack once vout is down. `expired` came first at every corner, so the width still followed the trigger.

The stress figures for these steps are from `signoff sim signoff/aucspikecell.toml stress --corner CORNER --schematic` on each intermediate schematic, which are not kept.
