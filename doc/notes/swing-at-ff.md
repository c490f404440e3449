# Swing falling with band at ff

## What failed
The `vco` bench at ff gave a swing variation of 15.4 % over the points from 2.5 to 4.5 GHz (0.550 V at band 1, zero control, down to 0.472 V at band 7, -0.12 V), against 8.0 % at tt and 5.9 % at ss.

## Cause
The replica holds the DC swing at every band, but the swing reached at speed falls as the current rises. The ff corner has the most current (Iu goes as 1 / Rref and rscale is 0.8) and runs cold, so the 16-fin pairs leave weak inversion at the top bands and the stage gain falls.

## Fix
Not fixed yet. Wider pairs (24 fins with smaller gate-capacitance loads) raised the band 7 swing by 2.6 % at tt in a scratch run, and larger bias-half slices raise the swing of the upper bands but slow them, which the ss coverage (4.79 GHz against 4.725 GHz) cannot afford.
