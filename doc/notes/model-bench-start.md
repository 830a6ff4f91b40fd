# Operating point of the model bench

The `model` bench's decks start from a DC operating point with `en` low and raise it at 0.1 us. With `en` low the header's enable latch has a second solution, awake, in which vddv is up and the pulse latch sits at its metastable level, with `pulse` and `fire` near 0.8 V. At ss, 1.62 V, 0 C with the passives low the macro deck's slow-range run at 0.3 uA found that solution. The macro fired about 30 ns into the run, before `en`, the run stopped at its third spike with two spikes after `en`, and the bench gave no figure for model_agreement or model_first_spike at that crossing (`make crossings` on the core with the wake reset). The same crossing had read a first-spike error of 14.6 percent before the wake reset was added.

Both decks of the bench now set the header's `state` to 0 as a node set, so the operating point is the asleep one that the bench describes. At that crossing the bench then gave a rate error of 0.44 percent and a first-spike error of 0.84 percent (`signoff sim crossings/macro.toml model --corner slow_passives_low`).
