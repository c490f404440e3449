# Timestep too small with a sinusoidal divider drive

## What failed
The driven divider runs stopped with "Timestep too small" at 1.045 ns, naming the input node, when the maximum step was a fiftieth of a 2 GHz period (10 ps).

## Cause
Not fully found. The input node is a 1 kohm source resistance into a few tenths of a femtofarad, and the latches switch in a few picoseconds. The same deck at tt ran to the end with a 2 ps step limit and stopped with a 10 ps limit, with the sine source or with its start delayed, while a constant input ran with either.

## Fix
The maximum step is a fiftieth of the input period or 2 ps, whichever is smaller, in every divider and buffer testbench.
