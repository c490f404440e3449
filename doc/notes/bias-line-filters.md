# Filters on the bias lines

## What failed
The model bench at ss (`signoff sim signoff/quasip.toml model --corner ss` on commit 799ac7d, schematic-fed model estimate) put 16.95 ps of random jitter on the loop, of which 14.78 ps came from the bias generator and 4.07 ps from the second pump. The generator drives six lines into every ring stage at once, so their noise is not averaged over the stages. At 10 MHz the replica servo on vbp gave 54 % of the generator's frequency noise, and the mirror diodes, the unit-current reference, the band mirror and the buffer bias most of the rest. Once the ring, the generator and the second pump are scaled up together by 10 to 12, the generator would still give about 4.3 ps, so its noise has to fall by about 10 dB at today's scale.

## Cause
In lock only vbn_fast and vbn_slow carry the control and the second pump's pulses. vbp, vbp1, vbp2 and vbn_cons carry only DC, yet they passed the servo's and the reference's noise into the ring over the whole band from 1 to 30 MHz, where the loop no longer corrects the oscillator.

## Fix
vbp and vbn_cons reach the ring through RC filters, which a switch on `preset` bypasses while the band can change. vbp1 and vbp2 pass the filtered vbp. The bias generator has a new port `preset`, after `band2`, and so has the oscillator level (`vco`). The loop level wires the filter's own `preset` to it.

| Part | Value | Reason |
|---|---|---|
| Rvbp, Cvbpf | 50 Mohm, 1 pF to vdd | The servo closes its loop through Rvbp onto the ring's line, because the replica's loads sit on the filtered vbp. The 0.27 nA that the ring's load gates leak at ss then costs 15 mV at the servo's output and no error at the ring. A PMOS gate line referred to vdd follows the supply beyond the servo's reach, as the servo would. |
| Rcons, Ccons | 20 Mohm, 1 pF to vss | The tails it biases are NMOS. The line leaks a few pA, 0.1 mV across Rcons. |
| Nbyp, Nbyc | 8 and 32 fins | Bypass while `preset` is high |
| Npass1, Npass2 | 24 fins | Their channel noise (4kT times about 0.45 kohm at ss) lies behind the filter, so they must be wide |
| Nup1, Nup2 with Nupa1, Nupa2, Nmid1, Nmid2 | high-Vt inner device | The slice pull-ups are split in two, and the middle node follows the servo's output while the slice is on, so the inner device sees no voltage and leaks nothing into the filtered line |
| Boost of the servo amplifier (Nbai1, Nbai2, Nbal1, Nbal2, Nbat, Nbtp, Nbtd, Nbo) | eight times Nai1, Nai2, Nal1, Nal2 and Nat | While `preset` is high a copy of the amplifier at the same density drives vbp_servo through Nbo, so the servo's offset does not change when the copy stops |
| Boost of the buffer bias (Npcfx, Npcsx, Ndconsx, Ncx, Ngpf, Ngps, Ngof, Ngos) | eight times Npcf, Npcs and Ndcons | While `preset` is high a copy of the diode branch at the same density joins cons_diode through Ncx and carries no DC |
| Ninvp, Ninvn | 2 and 1 fin | presetb for the boost switches |
| Cvbp | now to vdd | Like Cvbpf, so that the supply ramp moves both sides of Nbyp alike |

The filters' own noise above their corners falls as 4kT/R over (2πfC)², and the leakage's shot noise as 2qI over the same, so a larger C helps more than a larger R. The bench took 11.0 min of CPU time, against about 9 min before. C is as large as the boosted drivers settle within a few nanoseconds. At 10 MHz Rvbp and Rcons give 0.2 % of the generator's frequency noise.

These figures come from the model bench at ss through `signoff sim` on commit 1dbb7f7 (schematic-fed model estimate), against the run on 799ac7d:

| Figure | 799ac7d | Filters |
|---|---|---|
| `rj_ps` | 16.95 | 8.26 |
| `rj_ring_ps` | 7.22 | 7.22 |
| `rj_bias_ps` | 14.78 | 3.67 |
| `rj_pump2_ps` | 4.07 | 1.51 |
| `rj_pump1_ps` | 0.50 | 0.50 |
| `rj_divider_ps` | 0.04 | 0.04 |
| `rj_line_vbn_fast_ps` | 4.39 | 4.40 |
| `rj_line_vbn_slow_ps` | 3.34 | 3.33 |
| `rj_line_vbn_cons_ps` | 4.84 | 0.89 |
| `rj_line_vbp_ps` | 6.29 | 0.65 |
| `rj_line_vbp1_ps` | 3.28 | 0.47 |
| `rj_line_vbp2_ps` | 6.40 | 0.94 |
| `bandwidth_n18`, `bandwidth_n10` (MHz) | 8.64, 7.05 | 8.65, 7.04 |
| `pushing_pct_per_pct` | 0.724 | 0.714 |

The bias generator's term falls by 12.1 dB and the second pump's by 8.6 dB, because the pump's noise into both diodes alike reached the ring through the servo. At 10 MHz the generator and the idle second pump give 4.1e4 Hz²/Hz against 7.8e5 Hz²/Hz. Of that the mirror diodes and their PMOS mirrors give 65 % (`Ndf` 29.1 %, `Npmf` 16.8 %, `Nds` 10.3 %), the second pump and its source bias 23 %, the steering pair 6 %, the slice switches 5 %, the reference and band mirror 0.8 %, the filter resistors 0.2 % and the servo less than 0.1 %. Of the generator's term, 34 % now comes from below 1 MHz. With the ring, the generator and the second pump scaled by 12 (10) the whole estimate would be 2.4 ps (2.6 ps).

The bypassed lines settle as below (bias generator with the ring's load and the idle second pump, preset high, control held at band 7's operating point, scratch runs at ss, time to stay within 0.5 mV):

| Design | Power-up at band 0, vbp / vbn_cons | Band changes, vbp | Band changes, vbn_cons |
|---|---|---|---|
| 799ac7d | 5.6 / 1.1 ns | 1.8 to 3.3 ns | 0.1 to 0.2 ns |
| Filters without boost (run L6) | 77.5 / 64.7 ns | 4.7 to 22.4 ns | 17.7 to 32.3 ns |
| Filters with boost (kept) | 11.1 / 11.3 ns | 2.1 to 3.7 ns | 4.5 to 7.1 ns |

The band changes were 0 to 4, 4 to 6, 6 to 7, 7 to 3 and 3 to 7. The oscillator bench at ss (commit 1dbb7f7) gives a cold-start settling of 10.11 ns against 6.98 ns on 799ac7d, and its band table moves by at most 0.2 %:

| Band | 799ac7d fmin / centre / fmax (GHz) | Filters (GHz) |
|---|---|---|
| 0 | 1.910 / 2.352 / 3.112 | 1.910 / 2.354 / 3.117 |
| 1 | 2.119 / 2.583 / 3.304 | 2.120 / 2.586 / 3.308 |
| 2 | 2.229 / 2.708 / 3.408 | 2.229 / 2.711 / 3.413 |
| 3 | 2.546 / 3.045 / 3.688 | 2.547 / 3.048 / 3.694 |
| 4 | 2.758 / 3.270 / 3.881 | 2.759 / 3.272 / 3.885 |
| 5 | 3.256 / 3.751 / 4.272 | 3.257 / 3.753 / 4.276 |
| 6 | 3.723 / 4.188 / 4.635 | 3.727 / 4.194 / 4.644 |
| 7 | 4.056 / 4.478 / 4.865 | 4.061 / 4.484 / 4.874 |

The overlap is 53.9 % (54.0 %) and the swing variation 6.31 % (6.31 %). The boosts draw current only while `preset` is high. At ss the ring and bias generator then draw 1096 µA at band 7 and 653 µA at band 0, against 774 and 431 µA, and in lock the same as before, because the filters carry no DC.

When `preset` falls, the bypass switches put -0.06 mV on vbp and -0.34 mV on vbn_cons, about +7 MHz in all at 4.5 GHz. The DC of the lines in lock differs from that with `preset` high by +0.86 mV on vbp, because the servo's output then sits 15 mV lower and its amplifier's offset moves, and by -0.44 mV on vbn_cons, from the leakage of Ncx (operating points of the generator at band 7, ss). In lock the ring thus settles about 21 MHz (0.5 %) below the frequency that the search measured, over the servo's slow time constant of about 3 µs, which the loop follows.

## How the benches set `preset`
| Bench | `preset` | Why |
|---|---|---|
| Oscillator, pushing, ISF, common-mode probe, band tables (`vco`, `push`, `model`, `logic`, `drift`, `ring_noise`, `jitter_check`, `div2_block`) | high through 1 kohm | They model the search or take DC figures, and the line-gain run, which holds the lines with sources, takes its levels from the ISF run. Warm starts preset both sides of each bypass to the levels of an operating point of the generator at the same band, control, supply, second-pump state and probe, and take their figures after 10 ns instead of 5 ns, because at band 0 the servo needs about 8 ns to bring vbp back within 0.1 mV after the supply ramp. The oscillator points and the pushing runs start instead from the operating point at full supply, where the bypassed lines are settled, and fall back to the warm start where that operating point fails (see the note on the run time of the oscillator and pushing benches). The cold start runs 30 ns. |
| Common-mode reference, steering pair, `outbuf_block` | high through 1 kohm | Ib, the steering pair and vbias do not pass a filter |
| Noise deck of the jitter estimate | tied low | It models lock |
| `pfdcp`, `pfd_block`, `cp_block`, the lock common mode and the settling run | the sequencer's own waveform | Where the filter's preset follows the sequencer, the generator shares it. A run that opens the filter's preset from the start holds the generator's preset high until the detector is enabled, and a run whose detector stays off holds it high throughout. The filtered lines bias only the ring's load in these benches, so no pump figure depends on it. |
| `loop` | high, as the logic holds it until it claims lock | The filter capacitors and both sides of each bypass start at the levels of an operating point of the generator at the same band and control with its preset high, less the shift that the supply ramp adds, and the run refuses a drift of either line by more than 0.5 mV from its first reference cycle to its last |

## Attempts
Every row but the last is a scratch run of the model bench's noise deck at the ss operating point of the run on 799ac7d (band 7, vd +0.0074 V, that run's line gains, ISF and stage tables), with the model on the result, schematic-fed estimate. Figures are in ps. The lock-state power is that of 799ac7d in every row but D1, because the filters carry no DC.

| Run | Change | `rj_ps` | bias | pump2 | fast | slow | cons | vbp | vbp1 | vbp2 | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a1 | vbp 0.8 Mohm and 2 pF to vdd with the servo on its own node, vbn_cons 0.8 Mohm and 2 pF, band sense 0.8 Mohm and 10 pF, slices pass the filtered vbp through 2-fin switches | 10.05 | 6.80 | 1.56 | 3.38 | 2.18 | 1.91 | 2.07 | 1.60 | 3.19 | refused: the slice switches give 40 % of the noise at 10 MHz, and the bypassed lines settle in 120 to 200 ns after a band change and more than 300 ns after power-up |
| a2 | a1 with vbp1 and vbp2 filtered after their switches, 0.8 Mohm and 2 pF each | 8.79 | 4.75 | 1.51 | 3.38 | 2.18 | 1.91 | 1.78 | 1.00 | 2.00 | refused: the off pull-ups leak 27 nA each into the filtered lines, so vbp1 and vbp2 sit 26 mV above vbp in lock, and the filter resistors give 43 % of the bias term's power (run a2q), most of it below 1 MHz |
| a2q | a2 with noiseless filter resistors | 8.22 | 3.59 | 1.53 | 3.35 | 2.14 | 0.40 | 0.63 | 0.57 | 1.13 | the resistors' share of a2 |
| L1 | servo loop closed through Rvbp 50 Mohm and 1 pF, slices on the filtered vbp through 16-fin switches, high-Vt pull-ups, vbn_cons 2.5 Mohm and 2 pF, band sense 0.8 Mohm and 1 pF | 8.55 | 4.30 | 1.49 | 4.88 | 3.86 | 1.35 | 1.21 | 0.73 | 1.47 | refused: the band sense filter adds noise below 300 kHz. With the original pull-ups, whose 27 nA each crossed Rvbp, the servo railed at 0.02 V, so L1 has high-Vt pull-ups |
| L2 | L1 without the band sense filter | 8.31 | 3.79 | 1.50 | 4.46 | 3.42 | 1.21 | 0.66 | 0.53 | 1.06 | vbn_cons settles in 50 to 90 ns |
| L3 | L1 with 10 pF on the band sense line | 8.32 | 3.81 | 1.52 | 3.38 | 2.18 | 1.22 | 0.70 | 0.54 | 1.09 | no gain over L2, so the band sense filter is not kept |
| L4 | L2 with Rvbp 20 Mohm, vbn_cons 20 Mohm and 1 pF | 8.52 | 4.22 | 1.54 | 4.46 | 3.42 | 0.89 | 1.04 | 0.67 | 1.33 | vbp too noisy |
| L5 | L4 with Cvbpf 2 pF and Nat 24 fins | 8.26 | 3.68 | 1.51 | 4.46 | 3.42 | 0.89 | 0.63 | 0.52 | 1.04 | vbp settles in 23 to 30 ns |
| L6 | Rvbp 50 Mohm and 1 pF, vbn_cons 20 Mohm and 1 pF, split pull-ups, 24-fin slice switches | 8.25 | 3.67 | 1.51 | 4.38 | 3.34 | 0.89 | 0.65 | 0.47 | 0.94 | kept for the noise; its bypassed lines settle in 5 to 32 ns after a band change and 78 ns after power-up |
| L7 | L6 without the vbn_cons filter | 9.24 | 5.49 | 1.66 | 4.38 | 3.34 | 4.47 | 0.65 | 0.47 | 0.94 | `Nsd` 22 %, `Ndcons` 12 % and Rref 6 % at 10 MHz through vbn_cons |
| D1 | L6 with the mirror diodes and their PMOS mirrors at twice one ring tail (`Ndf`, `Nds` 16 fins, `Npmf`, `Npms` 8, `Npof`, `Npos` 4) | 7.88 | 3.02 | 0.74 | 3.87 | 3.18 | 0.89 | 0.64 | 0.46 | 0.93 | not kept: the unchanged Icp2 now moves half the voltage, so df/dI into the diodes falls from 1.56e14 to 7.7e13 Hz/A and with it the proportional path; the generator draws 85 µA more (0.06 mW at ss) |
| B1 | L6 with first boosts, the copy amplifier's output on vbp_servo and 20 nm gate switches | | | | | | | | | | refused at the operating point: with the copy stopped, vbp sat 9 mV higher and vbn_cons 0.5 mV lower in lock, from the leakage of the copy into the servo's output and of the 20 nm gate switches into pfast and pslow |
| kept | L6 with the boosts as built | 8.26 | 3.67 | 1.51 | 4.40 | 3.33 | 0.89 | 0.65 | 0.47 | 0.94 | model bench at ss on 1dbb7f7 |

Without a preset, the filter capacitors of a 7 ns oscillator run were far from settled (vbp at 0.557 V against 0.285 V). Presetting only the filtered side with `.ic` lost 24 mV through the closed bypass into Cvbp, which was then referred to vss, and such a run read band 7 at 4.814 GHz against 4.478 GHz. The servo's start-up also pushes vbp 15 to 33 mV off during the supply ramp, which the unboosted servo needs tens of nanoseconds to undo. Referring Cvbp to vdd, presetting both sides of each bypass and the boosts brought the settling within 10 ns.

## Review
- Every instance of the bias generator and of the oscillator level has a new port, `preset`, after `band2`. A missed instance fails to netlist, so no bench can leave it floating.
- `preset` now also bypasses the bias filters. Its function in the filter is unchanged.
- The search's choice reaches `band` one reference cycle before `preset` falls, and with `band_force` the band changes on the same edge as `preset` falls, so the filters can open on a line that has not settled. In a scratch run at ss, a change from band 6 to band 7 4 ns before `preset` fell left vbn_cons 0.74 mV low (+11 MHz), which decays over 29 µs while the loop follows it. Holding `preset` for the search's settling cycles after the choice would remove it.
- In lock the ring sits about 0.5 % below the frequency that the search measured, as set out above.
- The band sense line is not filtered, because its noise no longer reaches the ring once vbp and vbn_cons are filtered (runs L2 and L3).

## Scaled with the ring, and the loop's start
With the ring scaled ten times (see the note on the ring and bias generator scaled for jitter) the filters scale like every ring-facing device: their devices, boost copies and capacitors ten times and their resistors a tenth, so that each corner, each leakage drop and the settling through the bypass stay where they were, and the resistors' noise falls with the rest. `Npass1` and `Npass2` have 240 fins and the pull-ups `Nup1` and `Nup2` 10.

With the filters in from ACQUIRING on, the transistor loop at tt, N = 18 (`signoff sim signoff/quasip.toml loop --corner tt --at ndiv=18`) did not lock, where the same run without the filters (commit bca66e5) locked with a spread of 0.53 ps and a drift of +0.30 ps over its last 20 cycles:

| Run | Change | Last 20 cycles | Outcome |
|---|---|---|---|
| merge of the filters on the scaled ring, Rvbp 5 Mohm, Cvbpf 10 pF, Cvbp 1 pF | | spread 4.59 ps, drift -4.58 ps, `step_error_pct` 15.5 | not locked: the phase fell only from +9.6 to +2.3 ps between cycles 10 and 36 |
| commit 4cdbf0e | Cvbp 200 fF | the phase crossed zero at cycle 16 and went on to -2.6 ps at cycle 34 | not locked |
| commit c7e6969 | Rvbp 500 kohm, Cvbpf 100 pF | spread 1.55 ps, drift -1.11 ps, `step_error_pct` 4.9 | not locked, and not kept: see below |
| commit 316b0e7 | Rvbp 5 Mohm and Cvbpf 10 pF again; the bench starts the filters at the generator's levels with its preset low | spread 4.47 ps, drift -4.61 ps, `step_error_pct` 19.6; vbp drifted -0.037 mV over the run | not locked |
| commit a4efd76 | the bench looks for the preset of vbp at which its slope over 14 to 24 ns is zero, in 24 ns runs | the slope did not settle below 0.01 mV/us in six runs (-3.19, +0.20, -0.39, -0.05, +0.07, +0.04 mV/us at tt, N = 18; at ff it swung from -8.9 to +9.4 mV/us) | refused by the bench, not kept |
| commits 3c73afd and 924eaaa | the logic holds the filters bypassed until it claims lock; the bench holds the lines to their levels in its last probe | tt: locked, spread 0.48 ps, drift +0.02 ps, `step_error_pct` 4.4 (N = 18) and 5.1 (N = 10); ss: locked, spread 1.07 ps, drift -0.90 ps, static phase -10.8 ps, `step_error_pct` 26.5; ff: locked, `step_error_pct` 9.8 | kept; the ss agreement is listed in `signoff/pending` |

The first: the swing servo's output, on `Cvbp` at 1 pF, took about 40 ns after the supply ramp to settle (from 0.49 V at 10 ns to 0.314 V, a time constant of about 12 ns, in an 80 ns free-running run of the loop deck with the detector off). While it settled it pushed charge through Rvbp onto the filtered line, which moved by +34 uV, and with vbp1 and vbp2, which follow it, that slowed the ring by 2.1 MHz over the loop's first cycles; the unfiltered design settles within a few nanoseconds. `Cvbp` is now 200 fF, which puts the servo's output pole five times higher, still far above the filter's pole, and the output settles within about 10 ns.

The rest: with the filters in, the filtered load line vbp has no level that a short run can start it at. The operating point of the generator, with the preset high or low, holds the ring's gates as one lumped device with its drain at ground, and the switching ring's gates draw a few nanoamperes more or less through Rvbp, so the line drifts, by 0.17 to 0.25 mV/us at tt, toward a level in lock that the servo reaches only over its time constant of about 3 us, and the ring drifts with it by about 9 to 14 MHz/us. The loop follows, but its phase then drifts by more than the lock bound over the judging window. Ten times the capacitor at a tenth of the resistor cut the drift fourfold, but broke the oscillator bench's cold start (the ring and bias current had not settled within the run's 40 ns at tt and ff) and the ISF run at ss (the crossings slipped against the half-period grid), both of which settle the filtered line through the bypass. Looking for the zero-slope level by short runs failed because a slope of 0.01 mV/us is 0.06 uV over the 6 ns that a 24 ns run can judge, below what the runs resolve once the servo's own settling is in them.

So the filters come in only once the loop is locked. The logic has a second output, `bias_preset`, high in every state but LOCKED, which drives the bias generator's preset at the loop level (`quasip_pll` has the port `bias_preset` after `preset`); the filter's own preset still falls at ACQUIRING. The search and the acquisition see the lines settle through the bypass within nanoseconds, as with no filter, and the transistor loop runs acquisition in that state. When the logic claims lock, the bypass opens and the lines move to their levels in lock over a few microseconds: at ss at the unscaled scale the load line's level in lock lay 0.86 mV above its level with the preset high and vbn_cons's 0.44 mV below (operating points above), some tens of megahertz of the ring in all, which the loop follows as a slow ramp. The jitter estimate takes the lock state, with the filters in. That step into LOCKED is not simulated at transistor level: a transistor run of the several microseconds that it takes is far beyond the bench's budget, and it is listed in `signoff/pending`. While the bypass is closed the boost copies run, so the loop's power in acquisition, which the loop bench measures, includes them (about 2.7 mW at tt); in lock they draw nothing.


At ss the loop locks but settles about 7 ps below the pumps' static offset: once the detector runs, the bypassed load line sits about 0.04 mV below the level that the last probe measured, about 1.4 MHz of the ring, which the second pump holds with a phase offset that the overdamped loop at ss keeps through the run. Starting the detector at 40 ns instead of 12 ns (commit 78e620d, reverted) left it as it was (27.9 %), so the offset comes with the detector's and pumps' start, not with the supply ramp. The model has no such offset, so `model_agreement` at ss is 26.5 % against 20 % and is listed in `signoff/pending`.
