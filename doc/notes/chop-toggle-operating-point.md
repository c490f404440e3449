# Operating point failed under mismatch

## What failed
For some mismatch seeds (1034 among them) the pfdcp run stopped with "Timestep too small" 74 ps into the transient, after the operating point had needed source stepping. Ring-load dummies with drain, source and bulk on ground also gave singular-matrix warnings.

## Cause
The chop toggle's output latch has no defined state at DC, and the operating point settled near its trip point. The transient then resolved it faster than the time step could follow.

## Fix
Every pfdcp run now starts from a supply ramp from 0 V, with the filter nodes set by `.ic` to the common-mode reference (read from a 6 ns run of the bias generator), the detector disabled and the preset closed for three reference cycles. The bias starts within a few nanoseconds because the steering pair's gates already sit at their common mode. The static chop toggle (see the note on the toggle at ff) has no floating node while the detector is disabled, so no node of the toggle is set and no operating point or nodeset run is needed. A seed that has not settled is not restarted: the run length is fixed by its count of cycles. Holding for 15 cycles in place of 3 moved the offset of seed 1068 at tt by 2 ps.
