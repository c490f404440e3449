# Supply pushing without the tail servo

## What failed
The `push` bench gave 0.33 %/% at tt (band 5), 0.76 %/% at ss (band 7) and 0.12 %/% at ff (band 4) near 4.5 GHz, against the specification's 0.2 %/%.

## Cause
At ss, band 7, a supply step of +1 % raised the swing (vdd minus `vlowref`) by 0.63 % and the ring and bias current by 1.2 %. The unit current and the swing rise together and cancel in the delay, but the ring current rises by about 0.6 %/% more than Iu. The excess must come from drain voltages that follow the supply along the mirror chain, such as the ring tails (their common source rises 11 mV against 2 mV on `vbn_fast`) and the PMOS mirrors into the tail diodes. No run separated these shares. Wider tails (16 fins) only took the ss figure to 0.68 %/%, and a steering pair of 32 fins to 0.73 %/%, so no single mirror dominates.

## Fix
Not fixed yet. The tail servo of the plan is not built: a half-buffer replica whose tail sits at the ring's own tail voltage, with an amplifier that holds the replica's tail current at the mirrored share, would remove the whole chain's supply dependence.
