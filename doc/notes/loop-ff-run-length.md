# Loop at ff needs more cycles than a 30-minute run holds

## What failed
With the start at the lock point, the model at ff with N = 18 needs 70 reference cycles before its last 20 lie within 2 ps of the static offset and drift by at most 0.75 ps, so the loop bench stops before its presets: the run limit is 60 cycles, the longest whole transistor run that fits 30 minutes.

## Cause
The damping at ff is 1.07 (set there so that it stays at least 0.95 with C at -20 %), so a 30 ps step undershoots by about 3.8 ps, and the undershoot has to recover to within 2 ps before the judging window can start. At tt and ss the damping is higher and the undershoot smaller.

## What a longer run showed
A scratch copy with the limit raised to 75 cycles (schematic, loop bench at ff) planned 74 cycles and locked: the last 20 cycles spread 0.56 ps and drifted +0.41 ps, the static phase was +0.92 ps, the power 1.23 mW, and the transistors differed from the model by 18.9 % of the start. The bench took 36 minutes on one core, of which the run was 23 minutes at three quarters of the maximum step, because one probe's time step collapsed and the probes and run moved to the smaller step.

## Fix
A corner whose model needs more cycles from the lock point than the 60 of a whole transistor run now takes the two runs that the specification names for a run over 30 minutes, and each figure names its run:

- The settling run keeps the detector, both pumps, the filter, the bias generator and the ring stages' load on the bias lines as transistors, as the pump bench has them, with the oscillator and dividers behavioural and fitted to the oscillator bench at that corner: the ring's frequency is the tuning curve at the band (the parabola through the three points nearest the operating point) plus df/dI times the current that the second pump moves between the mirror diodes beyond its idle current, and the feedback edge, with the reference's 20 ps edges, runs ahead by the integral of its excess over N f_ref. It runs the cycles that the model plans (up to 200; about 1.6 s a cycle at ff) and is judged by the same lock bound. It gives `static_phase_ps`, `settling_locked` and `settling_step_error_pct`.
- The short run is the whole transistor loop for ten reference cycles, started at the lock point with the same 30 ps step. It must keep the reference and feedback counts equal and correct its offset: the first move toward the lock point and the last offset smaller than the first (a fast loop may pass the lock point within ten cycles). It gives `short_corrected`, `power_mw` and `step_error_pct`.

`locked` is 1 only if the settling run locks and the short run corrects. The idle current that the behavioural oscillator subtracts must be the one at the run's own control voltage: taken from the pump-current run with the preset closed it was 29 nA off at ss, which is 2.2 MHz at that df/dI, so a probe of the settling deck with the detector held off measures it, and the control that the filter holds, before the run.

The first short run at ff (schematic, `signoff sim` of the loop bench) kept its count but was judged not to correct: its offset about the lock point went from +29.7 ps to -6.3 ps in ten cycles, and the check then asked for the last offset on the same side as the first. The transistors at ff pass the lock point within about eight cycles, faster than the model, which is still at +1.4 ps after ten. The check now asks for the first move toward the lock point and a last offset smaller than the first, and its tests cover both signs and a first move away.

## Later
The settling run and the ten-cycle transistor run were removed when every loop run was capped at 46 reference cycles to fit 17 CPU-minutes; a run whose model needs more takes 46 cycles and is judged as it stands (doc/notes/loop-run-time.md).
