# No divider edge at ff in the loop

## What failed
At ff (0.735 V, -40 C) the loop bench's 16 ns probe with the detector held off gave no rising edge on `fb` after 12 ns, although the ring ran at 4.496 GHz, so the loop run stopped.

## Cause
Not found yet. The divider's own bench counted correctly at ff up to 10 GHz at its input, so the difference lies in the loop's conditions (the ring's CML levels at ff driving `div2`, or the divider's start-up after the supply ramp).

## Fix
Not done yet. The rows `lock` and `static_phase` list the ff case.
