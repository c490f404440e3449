# Run time of the model bench

## What failed
In the clean-clone sign-off run of commit 2a55141 the model bench, with its jitter estimate, took 12.1 CPU-minutes at tt, 11.3 at ss and 14.4 at ff (the span of its run folder), against the 6 CPU-minutes a corner that it may take if the whole CI is to fit 180 CPU-minutes (design review, findings R36 and R42). Four attempts to take several oscillator points in one run failed:

- The four band-edge points of one band, the control stepped from -0.12 V to -0.06, +0.06 and +0.12 V every 5 ns after the first 12 ns (scratch run at tt, band 2). Five nanoseconds after the step to -0.06 V the ring ran at 2.093 GHz against 2.099 GHz in its own run, and it was still rising by about 1 MHz every 100 ps.
- Pushing, the supply stepped from 0.70 V to 0.693 V and then to 0.707 V with the levels written as literal numbers (model bench at tt on commit 2b26cda). The nominal window gave 4.49551 GHz against 4.49580 GHz in the separate nominal run, pushing rose from 0.382 to 0.391 %/% and `sj_pp_ps` from 9.77 to 10.00 ps.
- Pushing with the levels written as expressions of the vdd parameter and each window 5 ns long, 5 ns after its step (model bench on commit 59eb8e4 at tt, bda871a at ss and ff). The nominal point matched its own run to every digit, but at ss the low and high points read 4.47758 and 4.52625 GHz against 4.47790 and 4.52590 GHz in their own runs, and pushing rose from 0.539 to 0.546 %/% (tt 0.382 to 0.389, ff 0.256 to 0.200).
- The common-mode probe's two points, the probe current reversed after the oscillator bench's window and the second window 3 to 5 ns later (model bench at ff on commit 59eb8e4). The drawn-out point gave 4.4456 GHz against 4.4464 GHz in its own run, and the common-mode df/dI rose from 1.633e13 to 1.671e13 Hz/A, 5.2 % from the noise deck's 1.588e13 Hz/A, so the model refused the estimate at its 5 % bound.

## Cause
Every oscillator point is a run of its own that settles for 10 ns after the supply ramp and takes its frequency over the next 2 ns, at about 20 s of CPU time with the operating point that presets its bias filters. The bench ran 23 of them at tt, and band 4, where every band search starts, ran twice.

A step within a run is cheaper only where the ring follows it in a few nanoseconds. The second pump's inputs are such a step: at tt the ring was within 0.02 MHz of its separate run's frequency 2 ns after they switch. The control is not, because it reaches the filter capacitors (15 pF a side at tt) through the 100 ohm holds and vbp then follows through the replica servo. A 1 % supply step moves vbn_cons, which follows in about 4 ns at tt and with a time constant of about 2 ns at ss, where the low point was still rising by 0.04 MHz a nanosecond at the end of its window. Pushing is a difference of about 0.4 % between its points, so a residue of 0.3 MHz moves it by 1.5 %. The common-mode probe's two points are 33 MHz apart, and at ff the ring was still falling by about 0.3 MHz a nanosecond 3 to 5 ns after the probe reversed.

The literal levels' 66 ppm is numerical. The same deck with the supply ramp written as `{vdd}` gives the separate run's 4.49580 GHz to every digit, and with a literal 0.7 it gives 4.49551 GHz, with nothing else changed (scratch runs at tt). So any change of a deck's text can move pushing by about 2 %.

## Fix
The model bench keeps every oscillator point of its run by band, control and options, so band 4 runs once. The second pump's up and down points share one run: the inputs switch in 20 ps through the same 1 kohm after the oscillator bench's window, the levels follow the vdd parameter as the held levels do, and the down window runs from 3 to 5 ns after the switch. At ss the down point of band 1 reads 2.1951 GHz against 2.1940 GHz in its own run, 0.14 % of the step. The band-edge points, the common-mode probe and pushing stay runs of their own.
