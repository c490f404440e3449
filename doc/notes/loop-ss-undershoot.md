# Loop at ss undershoots where the model does not

## What failed
Started at its lock point with the step, the loop at ss with N = 18 ran the 39 reference cycles that the model planned and ended with `locked = 0` (schematic, loop bench at ss): the last 20 cycles spread 2.35 ps and drifted +2.41 ps. The offset fell from +46.6 ps to +14.0 ps by cycle 22, below the pumps' static offset of +16.3 ps, and climbed back at about 0.15 ps a cycle. The model, with a damping of 3.6, approaches +16.3 ps from above and stays within 0.6 ps of it from cycle 22 on. The largest difference was 7.4 % of the start.

## Cause
Not found yet. The transistors fall faster than the model over the first ten cycles (+17.9 ps against +21.4 ps at cycle 10) and then undershoot, which is what a loop with more gain than the model's would do. Kv at the operating point is the weakest of the model's inputs at ss: 4.5 GHz lies near the top of band 7, where the tuning curve bends (2.8 GHz/V at the point, 3.7 and 3.1 at the ends), and the slope comes from a parabola through the three nearest points of a sweep in 60 mV steps. The chopped sources' leak moves the static offset with Vd, but the step moves Vd by far less than a millivolt, so that leak does not explain it.

A first check of the proportional path with short pulses: the oscillator with its real loads at the loop's band and control, the second pump's `up` driven with pulses every 4 ns through 1 kohm, averaged over four whole periods (scratch runs of the vco deck). Pulses 100 ps longer raised the frequency by 21.5 MHz at ss against the 19.5 MHz that the static df/dI gives, and by 20.5 against 20.8 MHz at tt. So at ss the second pump's short pulses move the ring about 10 % more than the held-up measurement says, which accounts for part of the faster fall; the transistors' first cycles fall about 27 % faster than the model's.

## Fix
The cause was found in two parts, each with its own note. The lock point's shift took the second pump as balanced at zero phase, and it balances at -1.9 ps, so the start was 0.37 MHz off the lock point (`loop-second-pump-balance.md`); and the filter's common mode, started where the pump bench's power-up run leaves it, kept rising through the run (`loop-common-mode-in-lock.md`). With both mended the loop at ss locks (see `signoff/pending` and the README's results for the run).
