# Run time of the oscillator and pushing benches

The oscillator bench runs a cold start and 24 oscillator points at each corner (every band at the control's two ends and its middle), and the pushing bench runs the band search, two control points and three supplies. The sign-off budget allows 5 CPU minutes a corner for the oscillator bench and 2 for the pushing bench.

## What failed
In the clean-clone sign-off run of commit 2a55141 the oscillator bench took 624 s at tt, 558 s at ss and 744 s at ff, and the pushing bench 200 s, 185 s and 240 s (the span from the first to the last file of each run folder; every run is one ngspice thread in sequence). At tt the cold start took 55 s, and each point took about 3.5 s for the operating-point run that sets its bias filter levels and 17 to 28 s for its 12 ns transient. At ff two points collapsed at a 4 ps step and were run again at 3 ps.

## Cause
Ten of each point's 12 ns were spent settling after the 1 ns supply ramp. The replica servo pushes vbp off during the ramp (at ss, band 0 and zero control, vbp reaches 0.332 V at 2 ns against its level of 0.286 V) and brings it back within 0.1 mV only after about 8 ns. The frequency over 2 ns windows of that run climbs with it:

| Window from (ns) | 1.5 | 2 | 3 | 4 | 5 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|---|
| Frequency (GHz) | 2.030 | 2.083 | 2.177 | 2.237 | 2.270 | 2.288 | 2.298 | 2.300 |

## Attempts
All attempts below are scratch runs of the schematic through the bench's own decks.

- A faster supply ramp (20 ps or 100 ps) with the same presets did not help. At ss, band 0 and -0.12 V, the frequency over the window from 4 ns was still 1.2 % below its settled 1.886 GHz.
- Holding the supply at its level from the start, so that the transient begins at the operating point with every bias line settled, removed the settling. At ss the frequency over a window from 0.5 ns after a 1.5 fC kick across the first stage's outputs agreed within 0.01 % with that from 3 ns (band 0 at zero control, 2.3007 against 2.3005 GHz; band 0 at -0.12 V, band 5 and band 7 at +0.12 V the same). The operating point itself needed no filter presets, and the points came out the same with and without them.
- That operating point fails at every point tried at ff and at some at tt: gmin and source stepping and the transient operating point all fail, with singular matrices at the internal nodes of the MOS capacitors (`Nk1` to `Nk4`) and of the tap dummies. It still failed with gmin at 1e-10 or 1e-9, with more iterations and steps, with the sparse solver, at 25 C, with the first stage's outputs held by `.ic`, and with node sets from the bias filter level run.
- A shunt on every node (`rshunt`) lets it converge. In operating-point runs at the 24 points of each corner the failures were: 1e8 ohm none at tt, ss and ff; 1e9 ohm 2 at tt, none at ss, 1 at ff; 1e10 ohm 15 at tt, none at ss, 2 at ff; 1e11 ohm 19 at tt and all 24 at ff. The shunts move the frequency. At ss, band 0 at -0.12 V runs at 1.8918, 1.8864 and 1.8858 GHz with 1e8, 1e9 and 1e12 ohm, and band 7 at +0.12 V at 4.9335, 4.9259 and 4.9251 GHz.
- Node sets from an operating point with 1e8 ohm, fed to the run with 1e9 ohm, 1e10 ohm or none, still failed at tt in band 4 at +0.12 V.
- A first bench version with 1e10 ohm fell back to the warm start at 11 of the 24 points at tt and took 482 CPU s there.
- Comparing only the first and the last period of the window to check settling tripped at ff in band 7 at +0.12 V (-0.105 %), because single periods of an 8.7 GHz ring at a 4 ps step scatter by ±0.07 %. The check now compares the mean periods of the window's halves.
- In the pushing bench at ff the old figure (0.256 %/%) came from a nominal run that collapsed and was rerun at 3 ps while the two supply steps ran at 4 ps. All three at 3 ps give 0.194 %/% from the supply ramp and 0.196 %/% from the operating point, and all three at 4 ps from the operating point 0.220 %/%.

## Fix
The oscillator points and the pushing runs start steady: the supply is held at its level, every node has a 1 Gohm shunt, and a 1.5 fC kick across ph0p and ph0n starts the ring. A point runs 3 ns and is measured from 1 ns, a pushing run 6 ns from 1 ns. No bias filter level run is needed. Where the operating point fails, the point is run from the warm start as before, 9 ns longer, and measured over the same settled window. The bench refuses a point whose mean period moves by more than 0.1 % between the halves of its window. The three pushing runs always share their start and their maximum step, and a collapse or a failed operating point in any of them reruns all three. A set of conditions that a bench has run once is not run again. The cold start runs 30 ns instead of 40, because its settling time and its residual current over the last 10 ns come out the same from the recorded waveforms cut at 25 ns at every corner (10.36 ns at ss; at 22 ns, 9.90 ns). The shunts raise the frequency by about 0.03 %, which cancels in the pushing figure because all three runs carry them.

A point now takes one ngspice run of 6 to 14 s where it took 21 to 32 s in two runs (run folder spans, on a shared machine). The figures below are from the schematic: the clean-clone sign-off run of commit 2a55141 against `signoff sim` on commit b1bc37f (CPU time from `/usr/bin/time`, user and system). The pushing run at tt was made just before the settling check came to compare the halves of the window rather than its first and last periods, which changes no figure.

| Corner | Oscillator bench before (s) | After (CPU s) | Pushing bench before (s) | After (CPU s) |
|---|---|---|---|---|
| tt | 624 | 207 | 200 | 69 |
| ss | 558 | 211 | 185 | 73 |
| ff | 744 | 223 | 240 | 70 |

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fmin_ghz | 1.6811 | 1.6816 | 1.8855 | 1.8865 | 1.5860 | 1.5862 |
| fmax_ghz | 6.3201 | 6.3214 | 4.9251 | 4.9258 | 8.6827 | 8.6997 |
| centre_low_ghz | 2.1066 | 2.1073 | 2.3142 | 2.3155 | 1.9031 | 1.9035 |
| centre_high_ghz | 4.8141 | 4.8151 | 4.5293 | 4.5300 | 4.9028 | 4.9039 |
| overlap_pct | 81.90 | 81.91 | 51.67 | 51.69 | 91.27 | 91.28 |
| swing_var_pct | 5.755 | 5.773 | 6.486 | 6.512 | 1.100 | 1.120 |
| bias_settle_ns | 7.746 | 7.746 | 10.363 | 10.363 | 5.660 | 5.660 |
| startup_current_pct | 1.5e-06 | 2.3e-06 | 1.18e-05 | 1.18e-05 | 9.0e-07 | 8.0e-07 |
| pushing (%/%) | 0.382 | 0.386 | 0.539 | 0.536 | 0.256 | 0.220 |

The largest change of any point's frequency was 0.06 % at tt, 0.07 % at ss and 0.20 % at ff. At tt one point (band 2, zero control) fell back to the warm start, and at ff one point (band 7, -0.12 V) collapsed at 4 ps and ran at 3 ps. The ff pushing figures differ by more than the others for the step mismatch described above.
