# Ring gain lost with fixed loads and a swing servo

## What failed
The first ring kept one fixed load per side and let the replica servo move `vbp` so that the load carried the band current at a fixed 0.3 V drop. With a small diode half and a large bias half, the ring's swing fell to 0.1 to 0.2 V and the slowest band stopped oscillating (tt, band 7, Vd = -0.12 V, swing 5 mV).

## Cause
With the bias half much wider than the diode half, the load sits in triode at the balanced point, only about 0.09 V below the supply. Its small-signal resistance there is about half of the large-signal value, so the stage gain fell below what a four-stage ring needs.

## Fix
The load is a true symmetric load again, with equal diode and bias halves (8 and 8 fins on the stage, 4 and 4 on the buffer). The replica still sets the swing, so the load is exactly symmetric at one band and moves off symmetry at the band ends. The swing then varies with the band (the `vco` bench's `swing_var_pct`), which stays listed until the loads follow the band.
