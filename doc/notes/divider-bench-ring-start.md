# Divider judged on a ring that was still starting

## What failed
At ss, -40 C on the lowest band, the ring-driven divider testbench reported divider periods of 2.46 to 2.52 ring periods and failed the case, while the driven sweep at the same corner divided correctly from 1 to 12 GHz.

## Cause
The ring at that corner reaches its full amplitude only about 6 ns after the supply ramp, and its period moves from about 300 ps to 525 ps between 4 and 7 ns. The testbench divided each divider period by the ring's average period over the whole window, so the drift looked like a wrong ratio.

## Fix
The testbench now starts where every ring period stays within 5 % of the last one, counts the ring's rising edges inside each divider period (which must be exactly 2), and fails a divider that stays silent for more than two ring periods after that start. With this, the same case divides with every one of its 6 periods holding 2 ring periods.
