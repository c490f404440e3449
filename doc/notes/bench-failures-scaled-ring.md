# Bench failures met with the scaled ring

Each of these showed once the ring, its bias generator and the second pump ran at ten times their current with the bias line filters in. Every figure comes from the schematic through `signoff sim` of the named bench on the named commit.

## Line gains refused by the model
**What failed.** The model bench's jitter step refused the ring's gains on its bias lines: with 2 mV steps at ss the one-sided slopes of vbn_cons were 11.1 % of the largest gain apart (bca66e5), over the model's 10 %; with 1 mV steps at ff 16.1 % (b73397b), with 0.5 mV 10.2 % (16a7af8), and with 0.3 mV after 6 ns of lead up to 13.7 % on other lines (316b0e7); with 0.5 mV and 0.8 ns of settling the held ring drifted 0.96 MHz between its unstepped windows at ff, over the 5 % of the largest gain times the step.
**Cause.** The ring's frequency is curved in vbn_cons at ff (about 5e12 Hz/V^2), which parts the slopes in proportion to the step, and the held ring drifts by about 1 MHz over the run at ff, which weighs more against a smaller step. Each window's own frequency is precise to about 0.1 MHz.
**Fix.** 0.6 mV steps after 6 ns of lead and 0.8 ns of settling a window (225f9ad): at ff the slopes part by at most 6.9 % and the drift is 0.51 MHz against 1.07 MHz allowed, at tt 6.1 % and 0.60 against 0.76 MHz, at ss 4.4 % and 0.09 MHz. The model's bounds are unchanged (`doc/model.md`).

## The noise deck's probe runs at ff
**What failed.** At ff the operating points of the noise deck with its common-mode probe current did not converge ("Transient op failed, timestep too small", run on 16a7af8).
**Cause.** The settling run that seeds the operating point held the bias generator's preset low, so the filtered lines behind 5 Mohm had not settled within its 30 ns and the node sets were far off.
**Fix.** The settling run raises the preset with the supply, so the lines settle through their bypass first (ee4ed9f); the model bench then ran at ff (225f9ad, 2a55141).

## Loop runs that could not start
**What failed.** At ss the loop bench stopped with "the model does not settle within 60 reference cycles" (c7e6969, 316b0e7): three frequency probes left the ring 0.6 to 1.5 MHz from the lock point, and the plan from that start needed more than the longest whole run. At ff the presets of the filtered lines did not come within 0.05 mV in four short runs (316b0e7: +11.8, +2.1, +0.39, +0.073 mV).
**Cause.** Newton's step on the model's Kv undershoots where the tuning curve bends (ss converged about fivefold a probe), and a plan taken at the lock point's frequency does not allow for the probe's residual error. The line presets stopped mattering once the filters were bypassed in acquisition.
**Fix.** Probes take the secant of the last two after the first step, up to four (2ba0381), and a start that the model settles only beyond the longest run takes that run and is judged on its own (924eaaa); with the filters bypassed in acquisition the bench no longer shifts the presets and holds the lines to their levels in the last probe (924eaaa). In the clean-clone run of 2a55141 the probes ended 0.00, 0.03 and 0.00 MHz from the lock point at tt (N = 10 and 18) and ss; at ff the first attempt collapsed its time step and the rerun at a smaller step used all four probes and ended 0.50 MHz off, after which the plan took the longest run of 60 cycles. Every loop run at tt, ss and ff locked.
