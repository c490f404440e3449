# Ring faster hot with a resistor-referred swing

## What failed
With the band current and the swing both taken from Iu = swing / Rref, band 0 at zero control still ran 13 % faster at 125 C than at -40 C (tt process, 0.70 V) with NMOS gate-capacitance loads on the outputs (scratch runs of the schematic).

## Cause
The delay cancels Iu only while the stage reaches its DC swing. The pairs run in weak inversion, so the stage gain goes as the swing over n kT/q and falls hot. The swing reached at speed dropped from 88 % to 72 % of its DC value between -40 and 125 C, and the ring ran faster by about that ratio.

## Fix
The output loads `Nk1` and `Nk2` are regular-Vt PMOS devices from `vdd` (56 fins), with a higher threshold than the ring's SLVT devices. Their gates sit within the swing of `vdd`, near threshold, so their capacitance rises as the threshold falls hot and offsets the faster stage. Because they are referred to `vdd`, the supply does not move their bias. The buffer loads stay NMOS. The drift run (`make drift`, schematic) gives 7.3 % at band 0, 4.1 % at band 4 and 11.2 % at band 7, so only the middle band meets the 5 % limit. Band 0 still runs faster hot and band 7 slower, because the swing reached at speed falls further hot at the top band, and one capacitance law cannot offset both.

## Third attempt
The band current itself is not what differs between the bands. In scratch runs with a probe in the steering pair's source, Ib/Iu rose by 5.5 % from -40 to 125 C at band 0 and by 5.8 % at band 7, and Iu fell by 6 %, so Ib stayed flat at both. With `Nk1` and `Nk2` taken down to one fin, band 0 ran 12.9 % faster at 125 C than at -40 C and band 7 6.9 % slower (control common mode at 0.457 V). The bare ring already slows hot at the top band, so no capacitance that rises hot can bring band 7 in, and a stronger one only moves band 7 further. With the loads in `pmos_lvt` (56 fins) band 0 was flat (-0.9 %) and band 7 fell 16.6 %.

The change pairs the stronger loads with a band current that rises hot in the upper bands only:

| Device | Before | After | Reason |
|---|---|---|---|
| `Nk1`, `Nk2` (vco_stage) | `pmos_rvt`, 56 fins | `pmos_lvt`, 56 fins | the lower threshold sits nearer the output levels, so the capacitance rises enough hot to hold band 0 |
| `Ns0`, `Ns2` (biasgen) | `nmos_slvt`, 2 fins | `nmos_slvt`, 1 fin | fixed part of the slice |
| `Ns1`, `Ns3` | `nmos_slvt`, 3 fins | `nmos_slvt`, 1 fin | fixed part of the slice |
| `Nt0`, `Nt2` (new, on `s0`, `s2`) | | `nmos_lvt`, 5 fins | one Iu/3 at 25 C that rises hot |
| `Nt1`, `Nt3` (new, on `s1`, `s3`) | | `nmos_lvt`, 10 fins | two Iu/3 at 25 C that rise hot |
| `Ns4`, `Ns5`, `Ns6` | `nmos_slvt`, 4 fins | `nmos_lvt`, 20 fins | the whole slice rises hot |

An `nmos_lvt` fin on `sense` runs in weak inversion and carries 0.134, 0.196 and 0.280 of an `nmos_slvt` fin at -40, 25 and 125 C, while a change of length in `nmos_slvt` (20 to 80 nm) moves that ratio by 2 % at most. The lvt share of the band current is zero at band 0, 23 % at band 4 and 47 % at band 7, and the 25 C band currents stay within 2 % of their nominal k·Iu. The frequency follows only about 0.6 of a current change at band 7, which is why the share has to be this large.

| Band | -40 C (GHz) | 25 C (GHz) | 125 C (GHz) | Drift (%) |
|---|---|---|---|---|
| 0 | 2.048 | 1.993 | 2.083 | 4.5 |
| 4 | 3.705 | 3.794 | 3.793 | 2.4 |
| 7 | 5.035 | 5.292 | 5.088 | 4.9 |

All three bands meet the 5 % limit (`make drift`, schematic), but the margin is small. Band 0 and band 7 now bow the opposite way to each other (band 0 lowest at 25 C, band 7 highest), and a different lvt share only trades the cold end against the hot end. The bands in between were not run over temperature.

The `vco` bench (schematic) against the committed figures:

| Corner | fmin (GHz) | fmax (GHz) | Overlap (%) | Swing variation (%) |
|---|---|---|---|---|
| tt | 1.41 (1.46) | 6.40 (6.71) | 75.4 (77.6) | 9.2 (7.5) |
| ss | 1.47 (1.56) | 4.56 (4.72) | 26.5 (49.7) | 5.5 (5.0) |
| ff | 1.52 (1.54) | 8.07 (8.92) | 83.5 (82.9) | 15.2 (15.0) |

The band table still holds, but fmax at ss is down to 4.56 GHz against the 4.5 GHz limit, and the overlap at ss has halved because the upper bands spread apart hot. The swing variation at tt is close to its limit. Note that the lvt mirrors run in weak inversion, so their mismatch is larger than that of the slvt slices they replace, and neither the mismatch nor the supply pushing (`push` bench) was run with this change.

This variant is not in the design. It leaves 4.5 GHz only 1.3 % below the top of band 7 at ss, where the band span needs 5 % of margin, it halves the overlap at ss, and it brings the swing variation at tt to 9.2 %. The loop, pushing and mismatch runs that a change of the ring needs were not made. The design stays as the Fix above describes, with its drift of 7.3 %, 4.1 % and 11.2 %, and the variant's devices are kept here only as the record of the attempt.

## On the redesigned stage
The redesigned ring stage (see the note on ring stage noise) drifts far more. `make drift` gives, at tt and zero control from -40 to 125 C:

| Design | Band 0 | Band 4 | Band 7 |
|---|---|---|---|
| Older stage (the figures above) | 7.3 % | 4.1 % | 11.2 % |
| Redesigned stage, unscaled (commit 28edd0c) | 32.5 % | 25.1 % | 11.9 % |
| Redesigned stage scaled ten times, with the bias filters (commit 3c73afd) | 29.6 % | 21.2 % | 9.6 % |

The ring runs faster hot in every band (band 0: 1.861, 2.107 and 2.485 GHz at -40, 25 and 125 C), so the redesign, not the scaling, moved it. Its cause is not yet found: no run has yet taken the redesign's changes (the buffer's tail, the pairs, the buffer pair, the loads and the reference branch) one at a time. It stays in `signoff/pending` as `temperature_drift`.
