# Operating point failed under mismatch

## What failed
For some mismatch seeds (1034 among them) the pfdcp run stopped with "Timestep too small" 74 ps into the transient, after the operating point had needed source stepping. Ring-load dummies with drain, source and bulk on ground also gave singular-matrix warnings.

## Cause
The chop toggle's output latch has no defined state at DC, and the operating point settled near its trip point. The transient then resolved it faster than the time step could follow.

## Fix
Every run starts with the detector disabled, the preset closed and `.ic` on chop and chopb, and releases them at 0.3 ns, one cycle before the first measured edge. At ff (-40 C) the operating point failed even without mismatch, so every run takes as nodesets the node voltages of a 60 ns run from a supply ramp with the detector in reset and the preset closed. A seed whose operating point still fails is retried once without them. The ring loads on the bias lines are tails and loads with their drains on the opposite rail.
