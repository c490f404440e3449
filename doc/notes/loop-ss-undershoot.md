# Loop at ss undershoots where the model does not

## What failed
Started at its lock point with the step, the loop at ss with N = 18 ran the 39 reference cycles that the model planned and ended with `locked = 0` (schematic, loop bench at ss): the last 20 cycles spread 2.35 ps and drifted +2.41 ps. The offset fell from +46.6 ps to +14.0 ps by cycle 22, below the pumps' static offset of +16.3 ps, and climbed back at about 0.15 ps a cycle. The model, with a damping of 3.6, approaches +16.3 ps from above and stays within 0.6 ps of it from cycle 22 on. The largest difference was 7.4 % of the start.

## Cause
Not found yet. The transistors fall faster than the model over the first ten cycles (+17.9 ps against +21.4 ps at cycle 10) and then undershoot, which is what a loop with more integral gain than the model's would do. Kv at the operating point is the weakest of the model's inputs at ss: 4.5 GHz lies near the top of band 7, where the tuning curve bends (2.8 GHz/V at the point, 3.7 and 3.1 at the ends), and the slope comes from a parabola through the three nearest points of a sweep in 60 mV steps. The chopped sources' leak moves the static offset with Vd, but the step moves Vd by far less than a millivolt, so that leak does not explain it.

## Fix
Not done. The next steps are Kv from a finer sweep about the operating point, a longer run at ss to see where the offset settles, and the steering pair's gm spread (listed in `signoff/pending`), which sets the damping of 3.6 at ss.
