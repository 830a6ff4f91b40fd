# Model wake delay

The first table of the model took its wake delay from the fall of `hold` after `en`, in a block run of the header and the bias. `hold` falls about 19 ns after `en` at the typical corner, while the reference is still far from its current, so the first integration on transistors is slower than a regular cycle. The model gave its first spike at 0.180 us against 0.236 us in the wake bench on transistors.

The wake delay is now the time the reference's sense node takes to settle within 10 percent of its final level, as the `reference` bench measures the start-up, taken in the table's own run at 1 uA in the fast range with the header and the bias loaded as in the macro. The first integration in the model starts from an empty membrane at that time. At the typical corner the wake delay is 87.6 ns and the model's first spike comes at 0.248 us, 5.1 percent after the transistors. No row holds the wake time of the model, and `make typical` prints both.

The first figures come from `signoff sim signoff/aucspikecell.toml model --corner typical` and `signoff sim signoff/aucspikecell.toml wake --corner typical` during the design. The present ones come from the `model` and `wake` benches of `make signoff`.

The sense node's delay then failed as a start-up placed before the first integration, because the membrane charges while the reference settles, and the regular period does not give the first integration, which starts from an empty membrane. The model was 16 percent early at 0.1 uA and 29 percent late at 2 uA. With the changed core's schematic at the typical corner the sense node settles 243 ns after `en`, later than the first spike at 2 uA in the fast range, which comes at 160 ns.

The table now holds the first spike after `en` at each of its currents in both ranges, taken from the same block runs as the periods. The model waits a start-up, which is the first spike's line in 1/isyn through the table's two highest currents taken at unbounded current (28 ns in the fast range at the typical corner), and then integrates the first charge over the interpolated first-spike time less the start-up. At a constant input its first spike is the table's interpolation, and at the check points it lies within 1.1, 0.9 and 1.6 percent of the transistors at the typical, slow and fast corners, against 5 percent in the row model_first_spike. These figures come from `signoff sim signoff/aucspikecell.toml model --corner typical --schematic` and the same command at the slow and fast corners.
