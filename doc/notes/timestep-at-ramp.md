# Time step collapse during the supply ramp

## What failed
At N = 10 the loop bench stopped 118 ps into the supply ramp with "Timestep too small" on `band0`, although the same deck ran at N = 18, which uses a smaller maximum step.

## Cause
ngspice's default charge tolerance is too coarse for the fF-scale nodes of this kit, so the truncation-error control rejected every step while the supply rose.

## Fix
Every deck sets `.option chgtol=1e-16`. The `outbuf` and `pfdcp` benches met the same failure and took the same fix.
