# Spike at wake with no input

The first macro run (`signoff sim ... wake --corner typical`) counted one spike in the zero-input wake and a first spike 1.3 ns after `en`. The output gate was a NAND of `fire` and `awake`. On wake the Schmitt trigger's inner node `trip` charged slowly through its long PMOS stack, because it also carried the gate of the feedback NMOS, 16 um long and about 60 fF. For a few tens of nanoseconds `fire` read high while `awake` was already high.

The output gate is now a NOR of the complement of `fire` and `hold`, so `spike` stays low until the reference is ready. The feedback device was split into a short device on `trip` in series with a long one on vddv, which keeps the rising threshold and lightens `trip`. The same bench then gave no spike at wake with no input and no runt.
