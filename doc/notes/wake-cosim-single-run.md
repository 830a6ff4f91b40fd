# Co-simulation in one run

The wake bench placed its sleep entry with a first transient that found a spike edge, then reran the deck with `alterparam` and `reset`. With the self-test logic in Icarus through d_cosim, the second run failed, because the Icarus simulation behind d_cosim runs once per ngspice process and cannot be reset.

The bench now makes its enable sequence in one transient. XSPICE gates in the bench arm a flip-flop at 2.6 us, which the next spike edge sets 1 ns later to start the sleep, and a 1 us delay after it starts the zero-input wake. The enable reaches the macro through a dac bridge with a 1 ns edge and the pin's 1 kOhm source. The times of the sleep entry and the rewake are measured from the enable itself, and the zero-input window is dropped, failing the rows that need it, unless the input current was off before the rewake.
