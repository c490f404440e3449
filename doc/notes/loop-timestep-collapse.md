# Loop time step collapsing at the divider's edges

## What failed
Loop runs stopped with "Timestep too small" (ngspice names node `band0`) at random points: 1.5 to 4 ns into a run while the bias starts, and once 27 ns in, at tt and ff. At N = 10 with an 8 ps maximum step about half the runs stopped, and a run rerun alone at a smaller step came back with the ring 0.1 % (4 MHz) away from its probe, so its planned length and its model comparison no longer fitted it.

## Cause
Not fully found. Dumps of every node up to the failing point show the divide-by-2's output inverter and the counter's first stage switching in one step, and a 0.1 ps step runs through the same point. Changing the band lines' source, the gate-load devices, gear integration, `xmu`, `itl4`, `rshunt` or the tolerances did not remove it. The ring's simulated frequency moves by about 0.1 % between a 4.4 and a 3.3 ps maximum step, which is the trapezoidal rule's frequency warping at 50 and 67 steps a cycle.

## Fix
The loop bench probes, plans and runs at one maximum step, a fiftieth of a 4.5 GHz period at every N. When any of those runs collapses, all three are repeated together at 0.75, 0.6 and then 0.5 of that step, and the run fails only if every step collapses. Every other deck is rerun once or more at a smaller step in the same way.
