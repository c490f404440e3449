# Swing falling with band at ff

## What failed
The `vco` bench at ff gave a swing variation of 15.4 % over the points from 2.5 to 4.5 GHz (0.550 V at band 1, zero control, down to 0.472 V at band 7, -0.12 V), against 8.0 % at tt and 5.9 % at ss.

## Cause
The replica holds the DC swing at every band, but the swing reached at speed falls as the current rises. The ff corner has the most current (Iu goes as 1 / Rref and rscale is 0.8) and runs cold, so the 16-fin pairs leave weak inversion at the top bands and the stage gain falls.

## Fix
Not fixed yet. Wider pairs (24 fins with smaller gate-capacitance loads) raised the band 7 swing by 2.6 % at tt in a scratch run, and larger bias-half slices raise the swing of the upper bands but slow them, which the ss coverage (4.79 GHz against 4.725 GHz) cannot afford.

A larger replica slice was tried as a way to raise the DC swing of the upper bands alone. With `Nrlc` at 3 fins instead of 2 (scratch runs of the schematic), the swing of band 4 at -0.12 V rose at ff from 0.496 V (the `vco` bench) to 0.583 V and slowed from 3.03 to 2.38 GHz, and the top of band 7 at ss fell from 4.82 to 4.10 GHz. One fin is far too coarse a step, because the replica is half of a ring side load, and any swing gained in the upper bands costs the ss coverage unless the ring is sped up elsewhere. This was the only swing change tried alongside the third pushing attempt, so the `vco` bench figure at ff stays 15.1 %.
