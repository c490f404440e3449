# Operating point failed under mismatch

## What failed
For some mismatch seeds (1034 among them) the pfdcp run stopped with "Timestep too small" 74 ps into the transient, after the operating point had needed source stepping. Ring-load dummies with drain, source and bulk on ground also gave singular-matrix warnings.

## Cause
The chop toggle's output latch has no defined state at DC, and the operating point settled near its trip point. The transient then resolved it faster than the time step could follow.

## Fix
Every run from an operating point starts with the detector disabled, the preset closed and `.ic` on chop, chopb and the toggle's floating input and precharge nodes, consistent with one another, and releases them at 0.3 ns, one cycle before the first measured edge. The runs take as nodesets the node voltages of a 60 ns run from a supply ramp with the detector in reset and the preset closed, because at ff (-40 C) the operating point failed even without mismatch. A seed whose operating point still fails is run from a supply ramp instead, with the preset held for 60 ns, which costs about 25 s more. The ring loads on the bias lines are tails and loads with their drains on the opposite rail.

ngspice still stalls about 4 ns into a supply ramp at ss for some settings of these initial conditions (setting the toggle's inner nodes in the power-up run does it), so the power-up runs set chop and chopb only. The cause of that stall was not found.
