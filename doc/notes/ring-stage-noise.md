# Ring stage noise per microampere

## What failed
At its 4.5 GHz operating point at ss (band 7, +0.045 V of control) the ring reached a free-running L(1 MHz) of -66.7 dBc/Hz on 0.465 mW of ring and bias generator power, a figure of merit L - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW) of -143.1 dBc/Hz, and the model bench put 11.3 ps of random jitter on the ring stages alone (schematic-fed model estimate). The ring's power would have to rise about 22 times to bring the ring term to 2.4 ps.

## Cause
The constant-delay buffer's tail `Ntc` had 3 fins on `vbn_cons`, whose diode `Ndcons` carries 0.5 Ib on 4 fins, so the buffer ran at 0.37 Ib instead of the 0.75 Ib that its loads are sized for. Its swing was about half the stage's, the slow pair was never switched fully, and the ring was short of gain: ph0p swung 0.206 V at 4.5 GHz against the replica's 0.32 V. A node that swings less holds less charge, so each unit of noise charge moved the phase more (ISF rms 0.26 rad/fC at ph0p). The `make ring-noise` table of the committed stage at mid-cycle gives the buffer 55 % of the differential noise at f0, because its loads and the slices on them sat deep in triode at half their design current, and the slow pair carried it into the outputs. Weighted with the ring's own ISF over the cycle, the slow pair gave 20 %, the buffer's loads and slices 29 %, the output loads and slices 26 %, the buffer's tail 9 %, the buffer pair 7 % and the fast pair 6 % (scratch computation of the model's ring term for each device's share of the stage noise at the eight phases, white noise at harmonics 1 to 7, which adds up to within 0.7 dB of the model's figure).

## Fix
`Ntc` has 6 fins, so the buffer carries 0.75 Ib and reaches the full swing, and the slow pair switches fully. The ring then runs at its DC swing and needs less gain, so the fast and slow pairs went from 16 to 8 fins and the buffer pair from 8 to 4, which also takes capacitance off the outputs and the buffer. The PMOS output loads `Nk1` and `Nk2` went from 56 to 14 fins to bring band 7 back to 4.5 GHz at ss, since the larger swing slows the ring. The buffer's NMOS loads `Nk3` and `Nk4` keep their 42 fins, because the buffer's delay sets each band's span.

At ss the kept stage (run ha-ref, with the bias generator's reference branch at four times Iu, see the note Bias generator noise per microampere) runs at 4.5 GHz at +0.008 V of control with ph0p swinging 0.305 V. Its free-running L(1 MHz) is -70.1 dBc/Hz at 0.517 mW, a figure of merit of -146.0 dBc/Hz, 3.3 dB better than the committed stage through the same scratch runs. The model bench at ss (`signoff sim signoff/quasip.toml model --corner ss`) on this design gives `rj_ring_ps` 7.29 ps against 11.31 ps and `ring_free_l1mhz_dbc` -70.09 against -66.68 dBc/Hz, 3.4 dB less phase noise at 11 % more power, and the pushing at ss fell from 1.01 to 0.73 %/%. With the committed bias generator (scratch model bench run ha) the stage alone gives 7.23 ps and -70.17 dBc/Hz at 755 µA against 699 µA, 3.2 dB less phase noise at equal power. Weighted over the cycle in the same way (run ha), the output loads and slices now give 45 %, the tails 19 %, the pairs 17 % and the buffer 18 %.

The mid-cycle table of `make ring-noise` does not show this gain. It sets both inputs of the stage at their crossing level, where the buffer's outputs also sit at their crossing and the slow pair passes the buffer's noise at full gain. In the ring the buffer's outputs lag the stage's inputs, so at the stage's own crossing the slow pair is still switched and passes little of it. The ring's phase noise and the figure of merit are the figures to compare.

The bands moved closer together (`vco` bench through `signoff sim` on this design, schematic):

| Corner | fmin (GHz) | fmax (GHz) | Overlap (%) | Swing variation (%) |
|---|---|---|---|---|
| tt | 1.68 (1.46) | 6.05 (6.72) | 80.0 (73.7) | 5.15 (8.07) |
| ss | 1.91 (1.56) | 4.86 (4.73) | 54.0 (42.8) | 6.29 (4.95) |
| ff | 1.59 (1.54) | 7.88 (8.92) | 88.2 (83.1) | 3.62 (15.02) |

The figures in parentheses are those of the committed stage (the note Uneven steps between the ring's bands, run bands-A2). Band 7's centre at ss moved from 4.379 to 4.476 GHz and band 0's from 2.028 to 2.352 GHz, so the bands sit closer together. The swing variation at ff meets its row now, because every band reaches the replica's swing, and at ss it rose by 1.3 points. At tt the 4.5 GHz point moved from band 5 to band 6, which draws 936 µA of ring and bias generator current against 735 µA. The drift over temperature (`make drift`) was not run with this stage.

## Attempts
Every row below is a scratch run of the schematic at ss, band 7, through the jitter bench's own procedures: the kick run at the control that gives 4.5 GHz (or at zero control where band 7 does not reach 4.5 GHz), the stage's noise at the eight phases of the cycle to 100 GHz, and `python3 -m model ring` for L(1 MHz). These runs used 40 kicks instead of the bench's 20, because the ISF of the stronger stages keeps more than 1 % of its power beyond the tenth harmonic, which 20 kicks cannot resolve. The committed stage gives -66.3 dBc/Hz this way against -66.7 dBc/Hz in the model bench. The noise per microampere is the mid-cycle figure of `make ring-noise`, the stage's one-sided noise current divided by its supply current, in A²/Hz per µA. Power is the ring and bias generator's current at vdd.

| Run | Change from the committed stage | f0 (GHz) | Control (V) | ph0p swing (V) | Stage current (µA) | Differential per µA, f0 / 3 f0 | Common-mode per µA, f0 / 3 f0 | L(1 MHz) (dBc/Hz) | Power (mW) | Figure of merit (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|
| committed | | 4.499 | +0.045 | 0.206 | 93.8 | 1.95e-25 / 1.12e-25 | 6.80e-26 / 6.94e-26 | -66.3 | 0.465 | -142.7 |
| v1 | `Ntc` 6, `Nk3`, `Nk4` 84 | 2.328 | 0 | 0.328 | 110.3 | 2.62e-25 / 1.08e-25 | 5.77e-26 / 5.79e-26 | -75.3 | 0.509 | -145.6 |
| v2 | `Ntc` 6 | 3.156 | 0 | 0.329 | 110.0 | 3.15e-25 / 1.30e-25 | 5.79e-26 / 5.84e-26 | -75.6 | 0.508 | -148.5 |
| v3 | `Ntc` 6, `Nk1`, `Nk2` 28 | 3.492 | 0 | 0.329 | 110.2 | 2.95e-25 / 1.20e-25 | 5.78e-26 / 5.85e-26 | -74.4 | 0.509 | -148.2 |
| v4 | `Ntc` 6, `Nk1`, `Nk2` 14, `Nk3`, `Nk4` 21 | 4.752 | 0 | 0.329 | 110.2 | 3.29e-25 / 1.38e-25 | 5.79e-26 / 5.93e-26 | -72.4 | 0.509 | -148.9 |
| v5 | `Ntc` 6, `Nk1`, `Nk2` 14 | 3.698 | 0 | 0.329 | 110.4 | 2.84e-25 / 1.16e-25 | 5.77e-26 / 5.85e-26 | -73.6 | 0.509 | -147.9 |
| v6 | as v4, pairs 8 fins, buffer pair 4 | 5.796 | 0 | 0.313 | 107.6 | 1.87e-25 / 0.96e-25 | 5.89e-26 / 5.97e-26 | -69.5 | 0.501 | -147.8 |
| ha | as v5, pairs 8 fins, buffer pair 4 | 4.499 | +0.010 | 0.305 | 107.9 | 1.59e-25 / 0.84e-25 | 5.86e-26 / 5.91e-26 | -70.1 | 0.502 | -146.2 |
| kd | `Ntc` 6, `Nk1`, `Nk2` 1, slow pair 8 fins | 4.498 | +0.035 | 0.313 | 109.6 | 1.70e-25 / 0.87e-25 | 5.80e-26 / 5.91e-26 | -70.5 | 0.506 | -146.5 |
| hw | ha with the reference at 4 Iu, `Npa` two gates in series, Rref 18.9k | 3.607 | 0 | 0.368 | 103.2 | 2.09e-25 / 0.89e-25 | 5.57e-26 / 5.59e-26 | refused | 0.495 | |
| hw2 | hw with `Nk1`, `Nk2` 1 | 3.919 | 0 | 0.365 | 103.5 | 1.96e-25 / 0.86e-25 | 5.56e-26 / 5.58e-26 | refused | 0.495 | |
| ha-ref (kept) | ha with the reference at 4 Iu | 4.499 | +0.008 | 0.305 | 107.8 | 1.59e-25 / 0.84e-25 | 5.87e-26 / 5.92e-26 | -70.1 | 0.517 | -146.0 |

v1 to v5 show the gain of the full swing, but band 7's span at ss shrank with the buffer's delay: v4 covers 4.475 to 4.969 GHz over ±0.12 V, a ratio of 1.11, against 1.19 for the committed stage (3.979 to 4.725 GHz), which the band overlap cannot spare. More buffer capacitance restores the span but slows the ring (v5, and v1 further). Smaller pairs take that time back (v6, ha, kd), and ha covers 4.051 to 4.855 GHz (1.20) with its centre at 4.470 GHz. In span runs without noise (`vco` bench points at ±0.12 V, schematic), taking the fixed 0.5 Ib out of the slow tail down to 0.25 Ib (`Npof`, `Npos` 1 fin) on v4 gave 4.216 to 4.723 GHz (1.12), so the fixed part does not set the span. With all pairs at 16 fins the ring stayed below 4.2 GHz even without `Nk1` and `Nk2` (3.611 to 4.201 GHz).

hw raised the swing to 0.37 V through a longer `Npa`, whose gate drop sets it. Band 7 slowed by 20 %, and the reference loop with the two gates settled so slowly that the ring's half period still moved by 0.34 % over the kick run, which broke the ISF fit ("crossings do not alternate rise and fall"). hw2 did not settle either. kd and ha are within 0.3 dB. ha keeps 14 fins of the high-Vt output loads that hold the temperature drift, where kd has 1, so the design takes ha.
