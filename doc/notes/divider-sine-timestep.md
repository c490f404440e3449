# Timestep too small with a sinusoidal divider drive

## What failed
The driven divider runs stopped with "Timestep too small" at 1.045 ns, naming the input node, when the maximum step was a fiftieth of a 2 GHz period (10 ps).

## Cause
The input node is a 1 kohm source resistance into a few tenths of a femtofarad, and the divider's latches switch in a few picoseconds. A 10 ps step limit let the step grow across a latch edge, and the step then collapsed there.

## Fix
The maximum step is a fiftieth of the input period or 2 ps, whichever is smaller, in every divider and buffer testbench.
