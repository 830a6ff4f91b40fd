# Header enable latch

The header gates vddv from vdd through the 24 um pfet_01v8_hvt switch. Everything else in it is on vdd and stays powered in sleep: an enable latch, the driver of the switch's gate, the weak discharge of vddv and the gate that makes `hold`.

| Stage | Devices | Function |
|---|---|---|
| input gate | Mpassn, Mpassp | passes `en` onto `state` while `fire` is low |
| latch loop | Mloopp, Mloopn, Mkeepp, Mkeepn, Mclosen, Mclosep | `state` to `state_bar` to `kept`, closed back onto `state` while `fire` is high |
| fire inverter | Mfirep, Mfiren | `fire_low` for the two transmission gates |
| awake | Mawakep, Mawaken | `awake` from `state_bar` |
| switch gate | Msleeppa, Msleeppb, Msleeppc, Msleepna, Msleepnb, Msleepnc | `sleep`, the NOR of `state`, `fire` and `hold_bar` |
| hold inverter | Mholdbarp, Mholdbarn | `hold_bar` on vdd |
| switch and discharge | Mswitch, Mdischarge | vddv up while `sleep` is low, pulled to vss while it is high |
| ready buffer | Mreadylowp, Mreadylown, Mreadyhighp, Mreadyhighn | `ready` buffered on vdd |
| hold | Mholdpa, Mholdpb, Mholdna, Mholdnb | `hold`, the NAND of `awake` and the buffered `ready` |

## Operation

While `fire` is low the input gate is on and the loop is open, so `state` follows `en`. When `fire` rises the input gate turns off and the closing gate joins `kept` to `state`, so the two minimum inverters hold the level that `en` had. `awake` is one inverter from the loop, and the switch gate is one gate from `state`, so neither the bias nor the 40 fF of the switch's gate sits inside the loop.

The switch is on while `state` or `fire` is high, and it turns off only once `hold` is asserted as well. A pulse that has started therefore keeps vddv up until `fire` falls, even when `en` has fallen during the pulse, and a pulse that sets in the 1.6 to 2.2 ns between the latch passing `en` low and `hold` blocking the Schmitt trigger's set still finds vddv up. The discharge shares the switch's gate, so it is on only while the switch is off.

`hold` is asserted while `awake` or `ready` is low. Its 2 um pull-up on the buffered `ready` holds `hold` at vdd while vddv rises at wake, when `awake` is already high and `ready` is still low. The buffer keeps the edges of `hold` off `ready`, which the bias drives through a W 0.42 L 1 pfet. In the NAND's stack the device on `ready` sits at the output, so at sleep entry, when `awake` falls first, the stack node is pulled up through it and never floats at vss.

## Cause of the old failures

The old latch was a pass gate from `en` and a keeper from `awake`. The keeper closed the loop through the `sleep` inverter, which drove the switch's gate, and the `awake` inverter, which drove the bias and the NAND. The regenerative loop was two loaded gates behind the state node, so an `en` edge as the latch changed mode could hold `sleep` near mid-rail with the switch half on while the loop slowly resolved. The switch was driven from the latch alone, so a pulse that set after the latch had passed `en` low lost vddv during the pulse.

The old NAND had `awake` on its output device and `ready` below it. At sleep entry `awake` fell first and left the stack node at vss behind two devices that were off, and the fast fall of `ready` then pulled it to minus 0.47 to minus 0.49 V. At wake the rise of `awake` coupled into `hold` through the output device, which had only a weak hvt pull-up against it, and `hold` rose 120 to 135 mV above vdd. The fire inverter of L 0.5 injected its channel charge into `fire_low` on every edge of `fire` and took it 0.21 to 0.25 V below vss at the typical and fast corners.

## Sizes that matter

The fire inverter is at minimum length so that it injects little channel charge, and its 1.26 um pull-up and 0.84 um pull-down hold `fire_low` against the Miller kick of the fast edges of `fire`. The switch gate's pull-down on `state` is L 3 um, so vddv rises in about 1.5 ns at wake. With L 1 um it rose in 0.5 ns, and the reference's gate node `vleak` dipped 103 mV below vss at the fast corner (`signoff sim signoff/aucspikecell.toml stress --corner fast --schematic`). The discharge is W 0.42 L 0.15. With the L 1 discharge the bias's `ready` rose 159 mV above vdd at sleep entry at the slow corner, because vddv was still near vdd when the start-up's kick rose and coupled into `ready`. The stronger discharge pulls vddv down first.

## Enable sweep

`make enable-sweep` runs benches/enable_sweep.sp through scripts/enable_sweep.tcl at the typical corner. The header is loaded by the bias from its schematic, by kit devices standing for the core's gates on `fire` and `hold`, by 300 fF on vddv and by the wiring of `fire` (28 fF). `en` comes through the bench's pin driver with a 100 ps edge, and `fire` from a kit inverter on vddv sized as the Schmitt trigger's buffer. Each sweep moves one `en` edge in 20 ps steps from 400 ps before to 400 ps after one edge of `fire`, runs 70 ns and reports the switch's gate and `awake` at the end, the time each spent between 10 and 90 percent of vdd, the highest level of the switch's gate and the lowest level of `awake`.

| Sweep | Steps | Switch gate at the end | `awake` at the end | Longest transit of the switch gate | Longest transit of `awake` |
|---|---|---|---|---|---|
| `en` falls across the fall of `fire` | 41 | 1.800 V | 0.000 V | 862 ps | 90 ps |
| `en` rises across the fall of `fire` | 41 | 0.000 V | 1.800 V | none, peak 0.04 V | 288 ps |
| `en` falls across the rise of `fire` | 41 | 1.800 V | 0.000 V | 851 ps | 109 ps |

Every one of the 123 steps ends with the switch's gate and `awake` at a rail. When `en` falls, the switch's gate makes one rise of 848 to 862 ps whatever the offset, once `hold` is asserted and `fire` is low. When `en` rises just after the fall of `fire`, `awake` falls and rises again, but `hold` has not been asserted by then and the switch's gate stays below 0.04 V. The figures are from one run of `make enable-sweep` on the header whose switch waits for `hold`.

## Stress

With the switch's gate the NOR of `state` and `fire` alone, the header's own nodes, `hold`, `awake` and vddv stayed within 100 mV of the rails through wake, firing, the range change and sleep entry at the three corners (worst 41.8, 85.2 and 44.7 mV at the typical, slow and fast corners, `signoff sim signoff/aucspikecell.toml stress --corner CORNER --schematic`). The old header's NAND stack node had reached 466 to 491 mV. The series device on `hold_bar` added below added a stack node, `sleep_rail`, which floats while the macro is awake and reaches 197, 174 and 201 mV beyond the rails at the typical, slow and fast corners in the sign-off run on the extracted core (`signoff run signoff/aucspikecell.toml`), a figure that follows the bench's time points (doc/notes/node-excursion.md). It is the header's worst node and stands in the unmet row node_excursion.

## Switch held on until hold

With the switch's gate the NOR of `state` and `fire` alone, the `race` bench on the extracted core at the typical corner counted one runt. `en` fell about 1.3 ns before `fire` rose, the switch turned off with the latch, and the discharge emptied vddv before `fire`, rising on a collapsing rail, reached the NOR's threshold. `fire` stalled near 0.8 V and `spike` gave a 1.6 ns pulse of 1.44 V (`signoff run signoff/aucspikecell.toml`, the run of `make signoff` on that design). The switch's gate now also waits for `hold`, which blocks the trigger's set, so no pulse can start once the switch begins to turn off. The same bench then counted no runt (`signoff sim signoff/aucspikecell.toml race --corner typical`). Sleep entry takes the 1.6 to 2.2 ns of `hold` longer.
