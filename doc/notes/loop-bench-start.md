# Operating point of the loop bench

The `loop` bench used to start awake, with `en` tied high. Its operating point then had to resolve the bias reference, the pulse latch and the range latch of three cores at once, which have more than one stable state. ngspice failed to find it and fell back to a transient operating point, so the latches started in a state that depended on the solver's path.

The bench now holds `en` low at the operating point and raises it through the pin driver at 0.1 us. Asleep, the header holds vddv and every latch at a defined level, and the operating point converges after gmin stepping. The measure of the rising threshold skips the first microsecond, because `fire` of the probe core moves at the wake edge while vddv rises. At the typical corner the margin is 1010 mV (`signoff sim signoff/loop.toml loop --corner typical`).
