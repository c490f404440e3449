# Operating point of the loaded oscillator

## What failed
Once the real `div2`, `tspc_div` and `outbuf` loaded the ring, ngspice's operating point failed ("Timestep too small; initial timepoint", on `sense`, `band0` or `band2` depending on the deck). Node sets, `rshunt` and more gmin steps did not cure it in every deck.

## Cause
The bias generator has two stable states (the beta multiplier's zero-current state and its running state), and the TSPC counter has nodes that float while its clock is static. The solver's continuation methods did not find a consistent point for the whole circuit.

## Fix
Every deck ramps the supply from 0 V to `vdd` in 1 ns, so the operating point is the trivial one at zero supply, and only the filter capacitors start from `.ic` values. The start-up circuit then has to lift the bias from zero in every run, which it did within about 4 ns at tt. A 100 ps ramp with a 7.3 ps maximum step made the time step collapse on `band0` at N = 10.
