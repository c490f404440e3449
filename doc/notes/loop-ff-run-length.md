# Loop at ff needs more cycles than a 30-minute run holds

## What failed
With the start at the lock point, the model at ff with N = 18 needs 70 reference cycles before its last 20 lie within 2 ps of the static offset and drift by at most 0.75 ps, so the loop bench stops before its presets: the run limit is 60 cycles, the longest whole transistor run that fits 30 minutes.

## Cause
The damping at ff is 1.07 (set there so that it stays at least 0.95 with C at -20 %), so a 30 ps step undershoots by about 3.8 ps, and the undershoot has to recover to within 2 ps before the judging window can start. At tt and ss the damping is higher and the undershoot smaller.

## What a longer run showed
A scratch copy with the limit raised to 75 cycles (schematic, loop bench at ff) planned 74 cycles and locked: the last 20 cycles spread 0.56 ps and drifted +0.41 ps, the static phase was +0.92 ps, the power 1.23 mW, and the transistors differed from the model by 18.9 % of the start. The bench took 36 minutes on one core, of which the run was 23 minutes at three quarters of the maximum step, because one probe's time step collapsed and the probes and run moved to the smaller step.

## Fix
Not done. The run limit stays at 60 cycles, so `lock`, `static_phase` and `model_agreement` at ff stay in `signoff/pending`. The architecture's substitute for such a corner settles the loop with a behavioural oscillator and dividers and then runs ten transistor cycles started in lock; a behavioural oscillator in the loop would stand in for an analog block, which the benches do not allow, so a substitute that takes the settling from the phase-domain model instead is the next step.
