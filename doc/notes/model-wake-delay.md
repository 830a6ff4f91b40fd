# Model wake delay

The first table of the model took its wake delay from the fall of `hold` after `en`, in a block run of the header and the bias. `hold` falls about 19 ns after `en` at the typical corner, while the reference is still far from its current, so the first integration on transistors is slower than a regular cycle. The model gave its first spike at 0.180 us against 0.236 us in the wake bench on transistors.

The wake delay is now the time the reference's sense node takes to settle within 10 percent of its final level, as the `reference` bench measures the start-up, taken in the table's own run at 1 uA in the fast range with the header and the bias loaded as in the macro. The first integration in the model starts from an empty membrane at that time. At the typical corner the wake delay is 87.6 ns and the model's first spike comes at 0.248 us, 5.1 percent after the transistors. No row holds the wake time of the model, and `make typical` prints both.

The first figures come from `signoff sim signoff/aucspikecell.toml model --corner typical` and `signoff sim signoff/aucspikecell.toml wake --corner typical` during the design. The present ones come from the `model` and `wake` benches of `make signoff`.
