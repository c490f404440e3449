# Drift of the redesigned stage: current and swing terms

## What failed
Four attempts at the ring's drift over temperature on the redesigned stage left it far from the 5 % limit. Every figure below is from scratch runs of the schematic on commit 4115064 (tt, 0.70 V, zero control, the drift bench's decks for bands 0, 4 and 7 at -40, 25 and 125 C with stage 0 and the bias generator probed, 0.15 fF on every net). The design as it stands gives 30.7, 22.8 and 11.9 % (`make drift` on commit 4dd4cec, `doc/results/drift.md`).

| Run | Change (scratch only) | Band 0 (%) | Band 4 (%) | Band 7 (%) |
|---|---|---|---|---|
| long-mirrors | every device on `sense`, `pfast` and `pslow` at 120 nm in place of 40 nm, fins tripled | 33.3 | 22.5 | 5.6 |
| force-band | behavioural source holding the unit diode `Nsd` at the slices' drain voltage `ib` | 25.0 | 17.3 | 7.4 |
| force-band-share | as force-band, and the share diodes `Npdf`, `Npds` held at the mirror diodes' drain voltage | 19.9 | 12.9 | 4.0 |
| force-share-out | the share mirrors' outputs held at their diodes' gate voltage | 26.4 | 17.9 | 8.0 |
| buffer-pair | force-band-share with the buffer pair `Nc1`, `Nc2` at 120 fins in place of 40 | 21.2 | 14.0 | not run |
| buffer-cap-out | `Nk3`, `Nk4` at 110 fins in place of 440, and a linear 45 fF capacitor on each output | 13.2 | 8.9 | 2.0 |
| buffer-cap-out-mos | `Nk3`, `Nk4` at 110 fins, and a 420-fin `nmos_slvt` capacitor on each output | 15.9 | 11.4 | 4.6 |
| two-node-buffer | a second constant-delay buffer between the first and the slow pair, a copy of the first with its own tail on `vbn_cons`, and every buffer node's `nmos_slvt` capacitor at 180 fins | 19.2 | 14.3 | 8.1 |

The force runs use ideal behavioural sources as a diagnosis of how much each term carries, not as a design.

## Cause
The drift page splits the speed-up into a current term and a swing term of about equal weight at band 0.

The ring current rises against the unit current Iu by 16.5 % from -40 to 125 C at band 0, 14.4 % at band 4 and 11.7 % at band 7 (`doc/results/drift.md`): 8.4 % in the band slices against the unit diode, 5.7 % in the share mirrors and 1.7 % in the tails. Each comes from a mirror whose output sits at another drain voltage than its diode. The slices' drain `ib` is the steering pair's source, which follows the control common mode from 0.209 V cold to 0.334 V hot while the unit diode's drain falls from 0.258 to 0.215 V. The share mirrors' outputs see vdd less the mirror diode's gate (0.44 to 0.48 V), while the share diodes see their own Vsg (0.27 to 0.20 V). Longer mirrors do not help, because the kit's model gives the same output conductance at every length: an `nmos_slvt` at Vgs = 0.215 V and 125 C carries 6.2 % more from a drain voltage of 0.2 to 0.35 V at 40 nm and at 120 nm alike. With the band and share mirrors held at matched drain voltages the current term falls to 4 %, and the drift to 19.9, 12.9 and 4.0 %.

The swing term is the buffer node's. The constant-delay buffer reaches 97 % of the replica's DC swing at -40 C and 86 % at 125 C in band 0, and the DC swing itself falls 6.5 % with Iu. An operating point of one stage with its inputs held at the hot ring's levels gives the full DC swing (0.696 and 0.378 V against 0.700 and 0.380 V), so the loss is dynamic: the buffer node does not settle within a half period, and less so hot. At band 7 and 125 C the slow pair also moves only 556 uA of its 668 uA tail over a period (development run of the probed deck, `doc/notes/drift-split-closure.md`). A buffer pair three times wider changes nothing.

Moving the delay from the buffer node to the outputs, whose swing stays at its DC value, removes most of the swing term (buffer-cap-out: the buffer reaches 101 % and 99 % of its DC swing cold and hot). It also removes the stage's tuning. The interpolating stage tunes through the difference between its fast and slow paths, and that difference is the buffer's delay. The push bench on the same scratch circuit found a frequency gain of 2.9 GHz/V at ss (band 7 reaching only 4.269 GHz at +0.06 V, so 4.5 GHz lies beyond the band), 5.9 GHz/V at tt and 7.4 GHz/V at ff, against 14.0, 20.6 and 29.7 GHz/V in the design, and pushing of 0.65 %/% at ss and 0.31 %/% at tt. With `nmos_slvt` output capacitors the gains were 5.0, 6.0 and 6.8 GHz/V and pushing 0.40 %/% at ss. A slow path of two buffer nodes (two-node-buffer) keeps both nodes at their DC swing at band 0 (101 % cold, 100 % hot) and takes the drift to 19.2, 14.3 and 8.1 %, the rest being the current term, but it too lowers the gain: 9.4 GHz/V over -0.06 to +0.06 V at band 4 and 25 C against 16.4 GHz/V in the design (oscillator decks of the drift bench, scratch runs), and band 7 at 25 C falls from 5.01 to 4.28 GHz. The proportional gain goes with the frequency gain, so each of these would take the loop bandwidth down with it unless the second pump's share rose in proportion.

## Fix
Not fixed, and none of these changes is kept. The drift needs both terms cured together. The current term needs every mirror on the way from Iu to the tails held at its diode's drain voltage without a cascode under the steering pair, which at ss has only 0.15 to 0.2 V of drain voltage (push bench). The swing term needs a slow path whose delay comes from nodes that settle within their half period at both ends of temperature, and the two-node buffer does that; it then needs the stage's tuning gain back (a larger delay difference between the paths, or the second pump's share and the band slices set again for the lower gain), which moves the bandwidth, damping and band plan together. The row stays in the pending list as `temperature_drift`.
