# Uneven steps between the ring's bands

The band current is the base device `Nbase` (16 fins of Iu/3) and seven thermometer slices `Ns0` to `Ns6` in the bias generator. The load slices on `vbp1` and `vbp2` follow band bits 1 and 2 and widen the bias half of each ring load from 4 fins (bands 0 and 1) to 6 (bands 2 and 3), 8 (bands 4 and 5) and 10 (bands 6 and 7). The band search accepts a band whose count over 64 reference cycles lies within 64 ± 7, so a target midway between two band centres is found only where the step between the centres is at most about 1.23.

## What failed
The recorded slices (2, 3, 2, 3, 4, 4 and 4 fins) give these steps between adjacent band centres (`vco` bench, clean-clone sign-off run of commit 1b52eaf, schematic):

| Corner | 0-1 | 1-2 | 2-3 | 3-4 | 4-5 | 5-6 | 6-7 |
|---|---|---|---|---|---|---|---|
| tt | 1.142 | 1.283 | 1.087 | 1.181 | 1.120 | 1.148 | 1.079 |
| ss | 1.104 | 1.231 | 1.068 | 1.154 | 1.091 | 1.120 | 1.055 |
| ff | 1.157 | 1.314 | 1.095 | 1.200 | 1.133 | 1.166 | 1.091 |

At ff, N = 12 (3.0 GHz) gives counts of 55.6 and 73.0 in bands 1 and 2 and ends in `search_fail`.

## Cause
The slices were sized for even current steps, but a load slice that switches on also speeds the ring up. At tt the band 1 to 2 step is 1.28 for a current step of 1.17, and the steps where no load slice changes come out close to or below the current step. The ring also follows the current less at the top: at tt the frequency goes as about I^1.1 in bands 0 and 1 and as I^0.7 in bands 6 and 7.

## Tail weights for even steps
Frequency steps of about 1.15 are reached by fitting frequency against current in each load state and setting the slices to the fit. The band 1 to 2 step then needs a one-fin slice, and the top slices take the fins that the lower ones give up. Both variants below meet a step of at most 1.22 at every corner, and the band table keeps 2.5 and 4.5 GHz inside a band as before (top of band 7 at ss 4.725 GHz, 5 % above 4.5 GHz). Every band's span is as large as before or larger, within 0.1 % in the bands whose current is unchanged.

| Device | Recorded | Variant A | Variant A2 |
|---|---|---|---|
| `Ns0` | 2 | 2 | 2 |
| `Ns1` | 3 | 1 | 1 |
| `Ns2` | 2 | 3 | 3 |
| `Ns3` | 3 | 2 | 2 |
| `Ns4` | 4 | 4 | 5 |
| `Ns5` | 4 | 3 | 5 |
| `Ns6` | 4 | 7 | 4 |
| Band currents (fins) | 16 18 21 23 26 30 34 38 | 16 18 19 22 24 28 31 38 | 16 18 19 22 24 29 34 38 |
| Switches | | `Nw6a` to `Nw6c` 10 fins | `Nw4a` to `Nw5b` 5 fins |

The series switches of the slices that grow to 5 fins or more are widened in proportion, so their drop stays that of the recorded design.

| Run | Corner | fmin (GHz) | fmax (GHz) | Overlap (%) | Swing variation (%) | Largest step |
|---|---|---|---|---|---|---|
| recorded | tt | 1.46 | 6.71 | 77.6 | 7.5 | 1.283 |
| recorded | ss | 1.56 | 4.72 | 49.7 | 5.0 | 1.231 |
| recorded | ff | 1.54 | 8.92 | 82.9 | 15.0 | 1.314 |
| bands-A | tt | 1.463 | 6.714 | 71.9 | 7.99 | 1.164 |
| bands-A | ss | 1.559 | 4.725 | 44.2 | 6.05 | 1.138 |
| bands-A | ff | 1.540 | 8.924 | 82.3 | 15.01 | 1.183 |
| bands-A2 | tt | 1.463 | 6.715 | 73.7 | 8.07 | 1.178 |
| bands-A2 | ss | 1.559 | 4.725 | 42.8 | 4.95 | 1.142 |
| bands-A2 | ff | 1.540 | 8.922 | 83.1 | 15.02 | 1.200 |

The recorded rows are the clean-clone sign-off run of 1b52eaf. The bands-A and bands-A2 rows are scratch runs of the `vco` bench on the schematic. The recorded slices through the same decks (scratch point runs bands-base, schematic) give 7.56 % at tt and 4.97 % at ss, so these are the figures to compare a variant with.

The band tables of variant A2 (`vco` bench, run bands-A2, schematic), in GHz:

| Band | tt fmin | tt centre | tt fmax | ss fmin | ss centre | ss fmax | ff fmin | ff centre | ff fmax |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.463 | 2.107 | 3.594 | 1.559 | 2.028 | 2.680 | 1.540 | 2.252 | 4.400 |
| 1 | 1.680 | 2.407 | 3.926 | 1.757 | 2.239 | 2.862 | 1.787 | 2.605 | 4.870 |
| 2 | 1.937 | 2.802 | 4.322 | 2.002 | 2.549 | 3.194 | 2.086 | 3.081 | 5.320 |
| 3 | 2.257 | 3.225 | 4.748 | 2.310 | 2.853 | 3.443 | 2.422 | 3.587 | 5.975 |
| 4 | 2.608 | 3.703 | 5.202 | 2.651 | 3.219 | 3.792 | 2.793 | 4.172 | 6.574 |
| 5 | 3.142 | 4.323 | 5.749 | 3.122 | 3.633 | 4.112 | 3.322 | 4.949 | 7.493 |
| 6 | 3.826 | 5.091 | 6.407 | 3.689 | 4.149 | 4.555 | 4.028 | 5.941 | 8.429 |
| 7 | 4.246 | 5.494 | 6.715 | 3.979 | 4.379 | 4.725 | 4.460 | 6.483 | 8.922 |

| Corner | 0-1 | 1-2 | 2-3 | 3-4 | 4-5 | 5-6 | 6-7 |
|---|---|---|---|---|---|---|---|
| tt | 1.142 | 1.164 | 1.151 | 1.148 | 1.167 | 1.178 | 1.079 |
| ss | 1.104 | 1.138 | 1.119 | 1.128 | 1.129 | 1.142 | 1.055 |
| ff | 1.157 | 1.183 | 1.164 | 1.163 | 1.186 | 1.200 | 1.091 |

## Why the swing variation rises
The swing reached at speed is set mostly by the load state. At tt it is about 0.52 V in bands 0 and 1, 0.49 V in bands 2 and 3, 0.475 V in bands 4 and 5 and 0.46 V in bands 6 and 7 (scratch runs bands-base and bands-A, schematic). At tt the largest swing between 2.5 and 4.5 GHz is band 2 at zero control, and it rises as the band 2 current falls (0.492 V at 21 fins, 0.494 V at 19). The smallest is bands 6 and 7 at -0.12 V (0.456 V), which does not move with the tail weights. A tt figure of 7.56 % or less needs band 2 at 21 fins or more. Band 1 cannot rise to meet it, because by the fit the band 0 to 1 step at ff reaches 1.22 at 18.8 fins, so the band 1 to 2 step then stays at 1.28. At ss the swing of bands 4 to 7 falls as their current falls, and variant A also brings band 6 at +0.12 V (4.405 GHz, 0.400 V) into the window. Variant A2 keeps bands 6 and 7 at their recorded currents to hold ss at 4.95 %, and so takes the 5 to 6 step at ff to 1.200. Raising the base to make room for a larger band 1 is ruled out by the spans, because more current narrows bands 0 and 1.

## Load-slice attempts
The load slices were changed on top of the tail-weight variants to flatten the swing over the bands. Each figure below comes from scratch point runs of the schematic through the `vco` bench's own decks (`vco_point`, all three control points) and names its run.

| Run | Change | Largest step tt / ss / ff | fmin tt / ss / ff (GHz) | fmax tt / ss / ff (GHz) | Overlap tt / ss / ff (%) | Swing variation tt / ss / ff (%) | Result |
|---|---|---|---|---|---|---|---|
| bands-B | ring band2 slice (`Nlc1`, `Nlc2`) 3 fins, replica `Nrlc` 2, on variant A | 1.164 / 1.139 / 1.183 | 1.465 / 1.561 / 1.541 | 6.548 / 4.602 / 8.659 | 72.5 / 44.5 / 83.0 | 6.99 / 5.75 / 13.70 | swing of bands 6 and 7 up by 3 to 10 mV and of band 4 down by 6 mV, band 7 span 1.571, 1.182 and 1.989 against the recorded 1.581, 1.187 and 2.000 |
| bands-E | ring band1 slice (`Nla1`, `Nla2`) 1 fin, band2 slice 5 fins, replica unchanged, on variant A | 1.208 / 1.175 / 1.275 | 1.463 / 1.559 / 1.540 | | | 10.43 / 11.66 / 13.73 | swing of band 2 at +0.12 V down to 0.44 V at tt and 0.38 V at ss, runs stopped after band 5, 6 and 4, so the figures cover those bands only |
| bands-F | band2 slice halved in the ring (`Nlc` 2), replica (`Nrlc` 1) and buffer (`Nbc` 1), on variant A | 1.164 / 1.139 / 1.183 | 1.468 / 1.564 / 1.544 | 6.489 / 4.520 / 8.684 | 73.0 / 46.1 / 83.4 | 4.49 / 5.70 / 11.13 | bands 4 to 7 slower, top of band 7 at ss 4.520 GHz, and at ss bands 4 and 5 swing more than band 1 (0.435 V against 0.425 V) |
| bands-H | buffer band2 slice (`Nbc1`, `Nbc2`) 1 fin, on variant A2 | 1.164 / band 4 below band 3 / | 1.465 / 1.560 / | | | | band 4 at ss slows to a centre of 2.454 GHz, below band 3, with 0.49 V of swing, runs stopped after band 3 at tt and band 4 at ss |
| bands-H2 | buffer band2 slice 3 fins, on variant A2 | 1.393 / / | 1.462 / 1.559 / 1.538 | 7.536 / / | 63.3 / / | 22.02 / / | bands 4 to 7 at tt faster by 15 to 21 % and band 6 at -0.12 V down to 0.395 V of swing, runs at ss and ff stopped after band 3 and band 2 |

The swing falls when the ring's slice is made either weaker or stronger than twice the replica's (bands-B and bands-E in bands 4 and 5), so the slices are kept at the replica ratio. Halving the band2 slice everywhere (bands-F) flattens the swing at tt and ff, and at ff it takes the figure to 11.1 %. By the fit of bands 6 and 7 at ss, band 7 needs about 9 % more current to reach 4.725 GHz again, and that current narrows its span at ss to about 1.15 against 1.187. The ss figure is already above 4.97 % without it. The buffer's band2 slice moves the upper bands far more than the ring's (bands-H and bands-H2), because the buffer drives the slow path, and in both directions it takes the swing of some band out of range.

## Fix
The design takes variant A2. Both variants meet the step that the band search needs at every corner, and only the swing variation at tt weighs against them. A2 raises it from 7.56 % to 8.07 %, inside the 10 % limit, while it holds ss at 4.95 % and ff at 15.02 %, and it keeps the bands that N = 10 and 18 lock in at tt and ff. Variant A's more even steps would move the 4.5 GHz lock at tt and ff into other bands and raise the swing variation at ss to 6.05 %. With two load-slice lines, even steps and an unchanged swing variation at tt do not go together, because band 2 must run at low current on a load state whose swing is high.

The oscillator bench on the committed circuit (scratch `signoff sim` runs of the vco bench at tt, ss and ff on the schematic) repeats the A2 figures above: fmin 1.463, 1.559 and 1.540 GHz, fmax 6.715, 4.725 and 8.922 GHz, overlap 73.7, 42.8 and 83.1 %, swing variation 8.07, 4.95 and 15.02 %. The logic bench, on band tables recorded from those runs, finds every N at every corner (`doc/results/coldstart.md`), N = 12 at ff among them.

The clean-clone sign-off run of commit c731691 then found the pushing at 4.5 GHz up from 0.40 to 0.50 %/% at tt and from 0.19 to 0.24 %/% at ff (push bench, schematic), because the lock at 4.5 GHz moved from +0.005 V to +0.013 V of control at tt and from +0.000 V to +0.013 V at ff, where band 5's and band 4's currents fell. Pushing was already missed at tt and ss, and the band search's reach at every N is worth more than those figures.

The drift run over temperature (`doc/results/drift.md`) was made on the recorded slices. Its bands 0 and 7 keep their currents, and band 4 now runs at 24 fins in place of 26.

## Slices for the redesigned ring
The slices of variant A2 were fitted to the older stage, where the band1 load slice sped the ring up by itself. On the redesigned and scaled ring the frequency follows the band current almost in proportion at tt (0.0132 to 0.0135 GHz a fin of band current over all eight bands and all three load states, clean-clone CI run of commit 4115064, vco bench at tt), so the smallest slice (`Ns1`, 10 fins) leaves a step of only 1.044 from band 1 to band 2 at tt (1.058 at ss, 1.043 at ff). Near 2.5 GHz that step is about 2.7 counts of the search's window, and the search's rule wants a rise of two counts, so 2.5 GHz at N = 10 at tt ends in `search_fail` for some phases of the feedback edges (`doc/notes/search-rise-rule-small-step.md`).

Two sets of slices were run and neither is kept. Bands 0 and 7 keep their currents in both, so the range is unchanged, and every switch is scaled with its slice. The figures come from scratch runs of the vco, model and pfdcp benches on the schematic with the slices changed in the exported bias generator (commits 68b1ab9 and 7e9c0cc carried them, and the design returned to the recorded slices after them).

| Set | Band currents (fins) | Largest step tt / ss / ff | Smallest step tt / ss / ff | Swing variation tt / ss / ff (%) | peaking_n10 at ff (dB) | What breaks |
|---|---|---|---|---|---|---|
| recorded | 160 180 190 220 250 290 340 380 | 1.166 / 1.136 / 1.196 | 1.044 / 1.058 / 1.043 | 5.92 / 9.91 / 1.23 | 1.39 | the search at tt, N = 10 for some phases |
| geometric | 160 181 205 232 263 297 336 380 | 1.137 / 1.122 / 1.154 | 1.118 / 1.087 / 1.133 | 5.93 / 7.85 / 1.17 | 1.73 | peaking_n10 at ff; the logic bench's step case at ss departs by 23.3 % |
| band 2 low | 160 181 193 221 253 293 336 380 | 1.157 / 1.126 / 1.185 | 1.055 / 1.067 / 1.056 | 5.91 / 9.97 / 1.20 | 1.45 | nothing, but the step from band 1 to band 2 at tt is only about 3.5 counts near 64 |

The geometric set makes every step 1.09 to 1.15, and the logic's band search (`scripts/crossing_search.py`, the RTL in Icarus) on its tt, ss and ff tables finds every target midway between two band centres and both ends of the range at every corner. But 2.5 GHz at ff then locks at band 2's centre (vd = -0.003 V, 16.6 GHz/V) instead of 7 % above it (+0.007 V, 18.9 GHz/V), and with the larger band current there the model's damping at N = 10 falls from 0.95 to 0.82 and the peaking rises to 1.73 dB against 1.5. With its band tables the logic bench's step case at ss also departs from the Python model by 23.3 % of a first offset of only -69 ps. Keeping band 2 low (third set) brings ff back to 1.45 dB, but it leaves the step from band 1 to band 2 at 1.055, the least that the search's rise rule needs, and raises the swing variation at ss to 9.97 % against 10.

## Fix
Not fixed. Equal steps need the damping at ff, N = 10 to hold at every position in a band (the damping work, review findings R37 and R40), or a search rule that tolerates a small step. The hazard at tt stays in `signoff/pending` as `search_small_step_tt`.
