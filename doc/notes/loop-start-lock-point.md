# Loop started away from its own lock point

## What failed
Once the pumps' static offset at the loop's control voltage went into the model, the loop bench stopped before its run at tt with both N = 10 and N = 18 in the sign-off run: the model did not settle within the 60 reference cycles that fit 30 minutes. Its response to the 30 ps step undershot to -1.6 ps and then crept toward the offset of +1.4 ps (N = 18) or +2.9 ps (N = 10) with a time constant of about 55 cycles.

## Cause
The bench started the loop with the ring at the target frequency with both pumps idle, and the reference 30 ps ahead of a divider edge. In lock the pumps' pulses are as wide as the static offset, and the second pump's pulses raise the frequency while they last, by 0.29 MHz on average at tt, N = 18 (df/dI times Icp2 times the offset over the reference period). So the start was 0.29 to 0.37 MHz and one offset away from the lock point, and that start excites the slow mode of the overdamped loop (damping 1.6 to 1.7 at tt, see the steering pair's gm spread in `signoff/pending`).

## Fix
The probes now set the control so that the open-loop ring sits at the lock point, that shift below the target, and the step is 30 ps away from the static offset rather than from zero; the model is started from the same phase and frequency. The planner takes the fewest cycles whose model window lies within 2 ps of the offset and drifts by at most 0.75 ps, three quarters of the lock bound's 1 ps (half left tt, N = 18 at 65 cycles, over the 60 that fit). The model then needs 34 cycles at tt, N = 10 and 54 at N = 18. In the transistor run at tt, N = 10 (schematic, loop bench) the loop locked in its 34 cycles with a static phase of +0.8 ps, a window spread of 0.29 ps and a drift of +0.21 ps, and differed from the model by 9.3 % of the step.
