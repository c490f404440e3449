# Duty-cycle sensor ladder stepped at its MSB

## What failed
With 4-fin leg switches on both sides, the ladder's output at tt stood 0.50 LSB below its ideal level at code 64 and 0.22 LSB above it at code 63, so the step at the MSB was 0.72 LSB short (operating points of the cell at each code, development runs).

## Cause
Every 2R leg reaches vdd or vss through its driver, and the 4-fin PMOS has a larger on-resistance than the 4-fin NMOS. At code 64 only the MSB leg is on vdd, so its weight falls by the difference of the two resistances against 80 kohm.

## Fix
The leg switches have 8 NMOS and 12 PMOS fins, which brings the two on-resistances together and both further below 2R, and the termination leg reaches vss through an always-on 8-fin NMOS like the others. The error at tt is then -0.15 LSB at code 64 and +0.15 LSB at code 63, and at most 0.16 LSB in magnitude at the 16 codes checked from 1 to 127 (development operating points).
