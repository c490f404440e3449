# Swing servo still slewing during the measurement

## What failed
At ss the oscillator bench gave swings and frequencies that did not follow the band current, and the replica output sat 13 to 30 mV away from `vlowref` while `vbp` was nowhere near a rail.

## Cause
After the 1 ns supply ramp, `vbp` starts near 0 V and the load bias amplifier, with a tail of one reference current, slewed it at about 40 mV/ns into `Cvbp` and the bias-half gates of the four stages. At ss it was still rising 8 ns into the run, so the bench measured a ring whose load was still changing.

## Fix
The amplifier tail is 12 fins on `sense` (4 Iu), the input pair 8 fins and the mirror 6 fins. `vbp` now moves by less than 6 mV after 5 ns at every corner, which the scratch runs checked as the largest change of `vbp` between 5 and 8 ns.
