# aucspikecell

aucspikecell is a spiking-neuron hard macro for the event-driven tiles of an inference accelerator, on SKY130 at 1.8 V. A synaptic current of 0.1 to 2 uA sunk from its input pin becomes a train of digital spikes whose rate tracks the current, in a fast range or in a slow range about ten times slower. The macro is power gated, sleeps at leakage and fires its first spike within 2 us of enable.

The oscillator is the negative-resistance cell body of A Study on a Cell Body Model Considering IC Implementation (section 2), resized for SKY130. The mirrored synaptic current charges the membrane node vmem, the gate of the wide lvt NMOS M_N, whose source vout follows it. When vout crosses the rising threshold of the Schmitt trigger, a latched pulse `fire` of about 7 ns empties vmem and the slow-range bank, pulls vout down through the series clamp M_T and M_R, and closes the switch in series with the discharge NMOS M_C. Nothing discharges vmem between pulses, so the cell has no DC point below its trip level, and each integration starts from an empty membrane. The membrane and the bank are MIM capacitors on vmem, and the bank is thirteen units against the membrane's one.

```
            vdd (always on)
             |
  en ---->[header]------ vddv (gated rail) ------------------------------+
           ^  |  awake, hold                                              |
           |  |      [bias]---vbpc--->[synmirror]<---------- isyn         |
           |  |       awake, ready         | M_D                          |
           |  |  +-----------------------vmem--------------------------+  |
           |  |  | core     [membrane]    |                            |  |
           |  |  |          [bank]<--range                              |  |
           |  |  |          [cellbody]--vout-->[schmitt, pulse latch]------------> spike
           |  |  |           M_N M_C M_T M_R         | fire             |  |
           +--|--|-----------------------------------+                  |  |
              +--+-------------------------------------------------------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, always on |
| vss | ground | substrate and ground |
| en | input | 1 wakes the macro, 0 puts it to sleep with `spike` held low |
| range | input | 0 selects the fast range, 1 adds the slow bank |
| isyn | input | synaptic current, 0.1 to 2 uA, sunk from the pin |
| spike | output | one pulse of about 7 ns for each firing, for one flip-flop clock pin and 20 fF |

`en` and `range` are taken only while no pulse is in flight, so sleep entry and range changes never cut a pulse.

## Results

All figures come from one run of `signoff run signoff/aucspikecell.toml` on the schematic netlists, with estimated wire loads and junction areas. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low). Mismatch figures are from 30 fixed seeds at the typical corner. No figure is from an extracted layout yet.

| Figure | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| fast-range rate at 1 uA | 2 to 20 MHz | 6.97 | 5.36 | 9.95 | schematic |
| slow-to-fast period ratio at 1 uA | 8 to 12 | 10.04 | 10.27 | 9.14 | schematic |
| period ratio, 30 mismatch samples | 8 to 12 | 9.94 to 10.12 | | | schematic |
| fast-range rate sigma over mean, mismatch | at most 0.10 | 0.054 | | | schematic |
| every mismatch sample oscillates, both ranges, 0.1, 1 and 2 uA | all | all 30 | | | schematic |
| span, rate at 2 uA over rate at 0.1 uA, smaller range | at least 12 (typical), 10 | 14.4 | 14.8 | 12.9 | schematic |
| supply minus peak gate voltage of M_N | at least 0 mV | 670 | 371 | 1049 | schematic |
| enable to first spike, fast range, 1 uA | at most 2 us | 0.21 | 0.27 | 0.15 | schematic |
| active supply current, fast range, 1 uA | at most 20 uA | 6.14 | | | schematic |
| power-down current | at most 200 nA | | | 35.6 | schematic |
| reference start-up to 90 percent | at most 1 us | 0.083 | 0.104 | 0.071 | schematic |
| reference loop gain | at most 0.8 | 0.398 | 0.409 | 0.392 | schematic |
| rate spread over the corners (stretch) | at most 2 | 1.86 | | | schematic |

The rows of the project's own configuration, from the same run:

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| spikes after a wake with no input | 0 | 0 | 0 | 0 |
| runt pulses, sleep entry 1 ns after a spike edge | 0 | 0 | 0 | 0 |
| runt pulses, range change 1 ns after a spike edge | 0 | 0 | 0 | 0 |
| vout at the membrane's ceiling above the rising threshold | at least 100 mV | 1149 | 845 | 1354 |
| first spike after sleeps of 10 ns to 100 us | at most 2 us | 0.22 | 0.28 | 0.15 |

The self-test logic, the model, the layout and the planted faults other than the start-up fault are not built yet. The rows that wait for them are listed in `signoff/pending`, which CI prints.

## Use

On a fresh machine with the tools below, the main job and the tests are:

    make typical      # whole macro at the typical corner, both ranges, 1 uA
    make test         # netlists, then the Tcl tests of the measurement scripts

`make typical` takes `RANGE=fast|slow` and `IIN=1u` and prints the spike rate, the peak gate voltage, the supply current and the wake-up time, each tagged with its source. `make signoff` runs every configuration in signoff/ through the signoff command, and CI runs it after the tests. `make study` repeats the loop-gain study and the placement runs of the plain cell body recorded in doc/notes/cellbody-dc-point.md. `make crossings` runs the short benches at three crossings of the supply and temperature ranges, outside CI, and writes doc/crossings.md. The targets `corners`, `layout`, `model`, `selftest` and `datasheet` are not built and fail with a message.

## Tools

The project needs the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45, xschem, tclsh 8.6 with tcltest, GNU make and the SKY130 kit under `PDK_ROOT` (default /opt/pdk). `.ci/run` installs the Debian packages it uses and checks for the rest.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, generated by `xschem/generate.tcl` from the block descriptions in `xschem/blocks/`, where sizes and their reasons are edited |
| spice/ | the core and the macro, hand-written SPICE above the leaves |
| benches/ | ngspice testbenches, one for each group of rows, and their fixtures |
| scripts/ | Tcl measurement scripts read by the benches, the `make typical` report and the loop study |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | Tcl tests, their cases and the planted faults |
| doc/ | the design review table and notes on design failures |
