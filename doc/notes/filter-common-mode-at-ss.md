# Filter common mode slow to settle at ss

## What failed
At ss the filter's common mode was still 20 mV low 120 ns after power-up, with the preset held for the first 40 ns, so the first settling run of the pfdcp bench stopped.

## Cause
After the supply ramp the bias generator takes about 30 ns to start. The preset reference and the first pump's five-gate RVT sources then deliver only a few tens of microamps into 2 x 18 pF once the common mode is within 50 mV of its target (0.75 mV/ns at 115 ns in that run).

## Fix
The bench runs 320 ns and reports the time after which the common mode stays within 5 mV of its final value. With the temperature-flat reference the pfdcp runs gave 84.9 ns at tt, 213.9 ns (54 reference cycles) at ss and 33.1 ns at ff, from a 240 ns run whose last 20 ns must be settled, so the ss figure was close to that limit and the run is now longer. The control logic must wait at least that long after power-up before it relies on the filter's common mode.
