# Run time of the model bench

## What failed
In the clean-clone sign-off run of commit 2a55141 the model bench, with its jitter estimate, took 12.1 CPU-minutes at tt, 11.3 at ss and 14.4 at ff (the span of its run folder), against the 6 CPU-minutes a corner that it may take if the whole CI is to fit 180 CPU-minutes (design review, findings R36 and R42). Four attempts to take several oscillator points in one run failed:

- The four band-edge points of one band, the control stepped from -0.12 V to -0.06, +0.06 and +0.12 V every 5 ns after the first 12 ns (scratch run at tt, band 2). Five nanoseconds after the step to -0.06 V the ring ran at 2.093 GHz against 2.099 GHz in its own run, and it was still rising by about 1 MHz every 100 ps.
- Pushing, the supply stepped from 0.70 V to 0.693 V and then to 0.707 V with the levels written as literal numbers (model bench at tt on commit 2b26cda). The nominal window gave 4.49551 GHz against 4.49580 GHz in the separate nominal run, pushing rose from 0.382 to 0.391 %/% and `sj_pp_ps` from 9.77 to 10.00 ps.
- Pushing with the levels written as expressions of the vdd parameter and each window 5 ns long, 5 ns after its step (model bench on commit 59eb8e4 at tt, bda871a at ss and ff). The nominal point matched its own run to every digit, but at ss the low and high points read 4.47758 and 4.52625 GHz against 4.47790 and 4.52590 GHz in their own runs, and pushing rose from 0.539 to 0.546 %/% (tt 0.382 to 0.389, ff 0.256 to 0.200).
- The common-mode probe's two points, the probe current reversed after the oscillator bench's window and the second window 3 to 5 ns later (model bench at ff on commit 59eb8e4). The drawn-out point gave 4.4456 GHz against 4.4464 GHz in its own run, and the common-mode df/dI rose from 1.633e13 to 1.671e13 Hz/A, 5.2 % from the noise deck's 1.588e13 Hz/A, so the model refused the estimate at its 5 % bound.

## Cause
Every oscillator point is a run of its own that settles for 10 ns after the supply ramp and takes its frequency over the next 2 ns, at about 20 s of CPU time with the operating point that presets its bias filters. The bench ran 23 of them at tt, and band 4, where every band search starts, ran twice.

A step within a run is cheaper only where the ring follows it in a few nanoseconds. The second pump's inputs are such a step: at tt the ring was within 0.02 MHz of its separate run's frequency 2 ns after they switch. The control is not, because it reaches the filter capacitors (15 pF a side at tt) through the 100 ohm holds and vbp then follows through the replica servo. A 1 % supply step moves vbn_cons, which follows in about 4 ns at tt and with a time constant of about 2 ns at ss, where the low point was still rising by 0.01 to 0.03 MHz a nanosecond at the end of its window. Pushing is a difference of 0.4 to 0.5 % between its points, so a residue of 0.3 MHz moves it by 1.5 %. The common-mode probe's two points are 33 MHz apart, and at ff the ring was still falling by about 0.3 MHz a nanosecond 3 to 5 ns after the probe reversed.

At ff the one-run pushing was closer to the truth than the figure it was compared with. The nominal pushing run at ff collapses its time step at 4 ps and is rerun at 3 ps, while the runs at vdd - 1 % and vdd + 1 % stay at 4 ps. At vdd - 1 % a run at 3 ps gives 4.46017 GHz against 4.45551 GHz at 4 ps, a difference of 40 % of what the supply step itself does, so 0.256 %/% compares runs at two step sizes. Separate runs all at 3 ps give 0.198 %/% (scratch runs), and the one run gave 0.200 %/%. Pushing is run as before, so that fault stands in the model bench and the pushing bench alike.

The literal levels' 66 ppm is numerical. The same deck with the supply ramp written as `{vdd}` gives the separate run's 4.49580 GHz to every digit, and with a literal 0.7 it gives 4.49551 GHz, with nothing else changed (scratch runs at tt). So any change of a deck's text can move pushing by about 2 %.

## Fix
The model bench keeps every oscillator point of its run by band, control and options, so band 4 runs once. The second pump's up and down points share one run: the inputs switch in 20 ps through the same 1 kohm after the oscillator bench's window, the levels follow the vdd parameter as the held levels do, and the down window runs from 3 to 5 ns after the switch. At ss the down point of band 1 reads 2.1951 GHz against 2.1940 GHz in its own run, 0.14 % of the step. The band-edge points, the common-mode probe and pushing stay runs of their own.

The bench's figures agree with those of 2a55141 within a fraction of the limits of 1 % on the bandwidths, 0.05 dB on peaking and 2 % on `rj_ps` (`signoff sim` runs of the model bench, model fed by the schematic; all three on commit 8ee3f2d). The largest differences come from the second pump's down point and, at ff, from its up point, which 2a55141 ran at a 3 ps step after a collapse at 4 ps:

| Corner | `f3db_n10_mhz` | `f3db_n18_mhz` | `peaking_n10_db` | `peaking_n18_db` | `rj_ps` |
|---|---|---|---|---|---|
| tt | 8.4778 to 8.4770 | 10.6894 to 10.6856 | 0.6013 to 0.6014 | 0.4585 to 0.4588 | 2.7393 to 2.7397 |
| ss | 7.2370 to 7.2277 | 8.6044 to 8.6031 | 0.2733 to 0.2739 | 0.1378 to 0.1379 | 3.0867 to 3.0869 |
| ff | 6.1987 to 6.1903 | 13.4134 to 13.3627 | 1.7585 to 1.7644 | 0.9499 to 0.9563 | 3.6027 to 3.6096 |

The changes remove one oscillator point a corner and, at each N, turn two points and one bias-level run into one run 17 ns long, about 50 s of CPU time a corner at the load of the 2a55141 run. Pushing and the common-mode probe are the same runs as before, and pushing agrees to every printed digit at every corner. The runs took 11.6 CPU-minutes at tt, 11.0 at ss and 13.6 at ff on a machine where every oscillator point took 21 to 31 s against 18 to 20 s in the 2a55141 run, so those figures overstate the bench's own time. The bench therefore stays about twice its share. Its 20 oscillator runs of 12 to 17 ns, 10 ns of each settling after the supply ramp and each with its bias-level run, take about 7.5 of its minutes at tt, and the ISF run, whose 10 ns of settling run at its fine step, another 1.5.
