# Ring and bias generator scaled for jitter

## What failed
The random jitter estimate at ss was 15.8 ps against the 4 ps row (model bench, clean-clone sign-off run of commit c731691). The ring stages gave 14.9 ps of it and the bias generator 4.7 ps, while the ring ran at about 0.5 mW.

## Cause
The ring ran at too little current for its noise. At a fixed frequency, swing and impulse sensitivity, a ring's phase noise falls as one over its current, and the generator's noise current moved between the mirror diodes falls against the diode current in the same way.

## Fix
The ring, its bias generator and the second pump are scaled together by one factor M, devices and currents alike. M = 10 here, and the rule holds for any whole M from 6 to 14. Scaling the band current Ib, the steering pair's gm and Icp2 by M keeps both path gains of the loop, the proportional gain (Icp2 / Ib) and the integral gain (Icp1 gm / (C Ib)), provided that Icp1 and the filter capacitors stay as they are. The first pump's bias therefore takes a fixed share of 1/M from the scaled generator. If Icp1 rose by M as well, the damping would fall 3.4 times (3.6 to 6.4 dB of peaking in the loop model).

The rule:

- Every device of `vco_stage` has M times its fins.
- Every ring-facing device of `biasgen` has M times its fins, and `Rref` is divided by M, so that Iu rises M times while the swing Iu Rref stays. `Cvbp` is multiplied by M, because the swing servo's amplifier and the load gates that it drives both grow M times, and the servo keeps its poles.
- The second pump's bias mirrors `Np2f` and `Np2s` have M times their fins. `Ndcp2` is set with the pump cell (see the note on one pump cell for both pump currents), at 69 fins for M = 10, about 7M.
- `Np1f` and `Np1s` keep their 2 fins. They now take 1/(2M) of each share instead of a half, so the current into `Ndcp1` stays what it was.
- Fixed, because they do not serve the ring: the divider and buffer bias (`Npvb`, `Ndvb`, whose one fin at the load density of the 10-fin `Npa` gives Iu/M, the current it gave before), and the common-mode reference and feedback (`Ncmr`, `Npcmr`, `Ncmr2`, `Npcmr2`, `Ncm1` to `Ncm3`, `Ncmt`, `Ncml1`, `Ncml2`, `Cvbpcp`). The `sense` line keeps its density, so their currents do not change.
- Switches are scaled like the rest. The band slice switches carry their slice's current and keep their drop, and the load line switches `Nup1`, `Nup2`, `Npass1` and `Npass2` drive M times the gate load and keep their settling time. With a whole M every product is a whole number of fins, so nothing is rounded. The one-fin devices (`Npa`, `Ns1`, `Nrla`, `Nup1`, `Nup2`, `Nba1`, `Nba2`) become M-fin devices.

The start-up circuit, the dividers, the output buffer and the tap dummies keep their size. The start-up circuit's one-fin kick device now lifts M times the capacitance on `kick` and `sense`, and the bias still settles within the oscillator bench's first 5 ns at ss and ff (see Results).

| Device | Fins before | Fins at M = 10 | Why |
|---|---|---|---|
| `vco_stage`, every device (`Nld1`, `Nld2`, `Nlb1`, `Nlb2`, `Nf1`, `Nf2`, `Ntf`, `Nc1`, `Nc2`, `Ntc`, `Nbd1`, `Nbd2`, `Nbb1`, `Nbb2`, `Ns1`, `Ns2`, `Nts`, `Nk1` to `Nk4`, `Nla1`, `Nla2`, `Nlc1`, `Nlc2`, `Nba1`, `Nba2`, `Nbc1`, `Nbc2`) | n | 10 n (4 to 40, 16 to 160, 56 to 560, 42 to 420, 1 to 10) | current, swing and load density of the stage |
| `Rref` | 63 kohm | 6.3 kohm | Iu rises M times at the same swing |
| `Npa` | 1 | 10 | its gate drop at Iu is the swing |
| `Npb`, `Nsd`, `Nua` | 4, 3, 3 | 40, 30, 30 | unit current's sense devices |
| `Nbase`, `Ns0` to `Ns6` | 16, 2, 1, 3, 2, 5, 5, 4 | 160, 20, 10, 30, 20, 50, 50, 40 | band current and slices |
| `Nw0a` to `Nw6c` (18 switches) | 2 to 6 | 20 to 60 | each switch keeps its drop at M times the slice current |
| `Nsf`, `Nss` | 16 | 160 | steering pair, gm rises with Ib |
| `Npdf`, `Npds`, `Npmf`, `Npms` | 4 | 40 | PMOS diodes and mirrors |
| `Ndf`, `Nds` | 8 | 80 | NMOS mirror diodes, 1:1 with the ring tails |
| `Npof`, `Npos`, `Npcf`, `Npcs` | 2 | 20 | slow offset and buffer bias |
| `Ndcons` | 4 | 40 | buffer diode |
| `Nrld`, `Nrlb`, `Nrin`, `Nrtf`, `Nrts` | 2, 2, 4, 4, 4 | 20, 20, 40, 40, 40 | replica half buffer |
| `Nai1`, `Nai2`, `Nat`, `Nal1`, `Nal2` | 8, 8, 12, 6, 6 | 80, 80, 120, 60, 60 | load bias amplifier |
| `Cvbp` | 100 fF | 1 pF | dominant pole of the swing servo |
| `Nrla`, `Nrlc` | 1, 2 | 10, 20 | replicas of the load slices |
| `Nup1`, `Nup2`, `Npass1`, `Npass2` | 1, 1, 2, 2 | 10, 10, 20, 20 | load slice line switches |
| `Np2f`, `Np2s` | 3 | 30 | second pump's bias, three quarters of each share |
| `Np1f`, `Np1s` | 2 | 2 | first pump's bias, kept so that Icp1 stays |
| `Npvb`, `Ndvb` | 1, 2 | 1, 2 | divider and buffer bias, not ring-facing |
| Common-mode reference and feedback | | unchanged | serve the filter, not the ring |

The ring-facing devices are exactly those that the table multiplies, so the same rule can be applied again on a redesigned stage and generator: multiply every stage device and every ring-facing generator device by M, divide `Rref` by M and multiply `Cvbp` by M.

## Results
The oscillator bench on the scaled design (scratch runs of the `vco` bench on the schematic, with the second pump's chop inputs both tied high as the pump cell now needs, see the note on one pump cell for both pump currents) gives these figures. The recorded figures are from the clean-clone sign-off run of commit c731691.

| Figure | ss recorded | ss scaled | ff recorded | ff scaled |
|---|---|---|---|---|
| fmin | 1.56 GHz | 1.659 GHz | 1.54 GHz | 1.645 GHz |
| fmax | 4.72 GHz | 5.331 GHz | 8.92 GHz | 10.546 GHz |
| Band overlap | 42.8 % | 44.7 % | 83.1 % | 85.2 % |
| Swing variation | 4.9 % | 5.32 % | 15.0 % | 13.86 % |
| Ring and bias current, band 0 to band 7 at zero control | | 3.29 to 6.37 mA | | 5.11 to 10.92 mA |
| Run time, one core | | 397 s | | 577 s |

The bands moved up, because the ring's own capacitance now outweighs the fixed wire loads and the dividers' inputs. At ss the centre of band 0 rose from 2.028 to 2.192 GHz (8 %) and the centre of band 7 from 4.379 to 4.908 GHz (12 %), and at ff from 2.252 to 2.467 GHz (10 %) and from 6.483 to 7.308 GHz (13 %). The recorded centres are those of the note on uneven steps between the ring's bands. The bands are not re-centred here. In the top band the oscillator's own supply carries 6.37 mA at ss and 10.92 mA at ff, about 4.2 and 8.0 mW.

With the supply ramped in 1 ns, `sense` is within 1 % of its final value 0.91 ns into the run at ss and 0.87 ns at ff, and `vbp` within 1 % after 3.64 and 2.39 ns (band 0, scratch runs of the oscillator deck). The recorded design gives 0.92 and 0.86 ns for `sense` and 2.31 and 2.55 ns for `vbp`. Both settle within the bench's 5 ns.

## On the redesigned stage
The table above was first applied to the older stage (commit 65b2629). The design keeps the same rule on the redesigned stage and generator (see the notes on ring stage noise and bias generator noise), whose reference branch already runs at four times the unit current: every `vco_stage` device times ten, every ring-facing `biasgen` device times ten, `Rref` from 15.75 kohm to 1.575 kohm, `Cvbp` times ten (later set to 200 fF, see the note on the bias line filters), `Np2f` and `Np2s` 30 fins, `Np1f` and `Np1s` 2 fins. The bias line filters, added on the unscaled design, scale in the same way: their devices and capacitors ten times and their resistors a tenth, so that their corners, their leakage drops and their settling stay where they were, and the filter resistors' noise falls with the rest (see that note).

Scaling moved the bands up, as on the older stage. They were brought back with the stage's capacitance loads rather than the band current, so that 4.5 GHz lands in a band of full current: `Nk1` and `Nk2` on the outputs have 330 fins (ten times 14 would be 140) and `Nk3` and `Nk4` on the buffer 440 (420), and band 4 has one fin of Iu/3 more, so that every step between adjacent band centres stays at most 1.20 at ff. The oscillator bench on this design (`signoff sim signoff/quasip.toml vco` at tt, ss and ff on commit 4cdbf0e, schematic) gives:

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin, band 0 at -0.12 V (GHz) | 1.681 | 1.886 | 1.586 |
| fmax, band 7 at +0.12 V (GHz) | 6.320 | 4.925 | 8.683 |
| Centre of band 0 / band 7 at zero control (GHz) | 2.107 / 4.814 | 2.314 / 4.529 | 1.903 / 4.903 |
| Largest step between adjacent band centres | 1.164 | 1.127 | 1.192 |
| Narrowest band span (fmax over fmin of one band) | 1.68 (band 7) | 1.20 (band 7) | 2.47 (band 7) |
| Least band overlap (%) | 81.9 | 51.7 | 91.3 |
| Swing variation (%) | 5.75 | 6.48 | 1.10 |
| Bias settling from the supply ramp (ns) | 7.7 | 10.4 | 5.7 |
| Ring and bias current, band 0 to band 7 at zero control, search state (mA) | 7.48 to 13.50 | 6.07 to 10.38 | 9.69 to 17.88 |

The currents above are those of the search, while the bias generator's preset is high and the filters' boost copies run; in lock they draw nothing. The whole loop at tt, N = 18, drew 6.61 mW before the bias filters were added (loop bench, `signoff sim ... loop --corner tt --at ndiv=18` on commit bca66e5), and draws 9.36 mW in acquisition with the filters bypassed and their boost copies running (the same bench on commit 3c73afd), inside the 12 mW of the plan; in lock the boost copies are off.

The model bench keeps the loop's path gains: at ss with N = 18 it gives Icp1 4.31 uA, Icp2 104.2 uA, Ib 525 uA and gm_s 796 uS, against 4.29 uA, 10.37 uA, 52.5 uA and 79.6 uS on the unscaled design (799ac7d), and a bandwidth of 8.59 MHz against 8.64 MHz (`signoff sim ... model --corner ss` on commit bca66e5).
