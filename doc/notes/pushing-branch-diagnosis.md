# Pushing at ss: what each branch carries

## What failed
Holding single branches of the bias chain at matched drain voltages did not bring pushing within 0.2 %/% at tt, ss and ff together. The push bench now prints each branch's excess over the unit current (signoff sim of the push bench on commit 4dd4cec, band 6 at every corner, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| pushing (%/%) | 0.127 | 0.346 | 0.079 |
| unit current's sensitivity | 0.482 | 0.601 | 0.320 |
| excess, band slices | -0.009 | -0.009 | -0.003 |
| excess, share mirrors | 0.220 | 0.267 | 0.209 |
| excess, tails | 0.193 | 0.235 | 0.184 |
| load term | 0.299 | 0.154 | 0.325 |
| steering pair's drain-source voltage (V) | 0.188 | 0.156 | 0.208 |

The runs below are scratch runs of the push bench on commit 4115064 in which ideal behavioural sources, as a diagnosis only, held branches of the bias generator at matched drain voltages. Each row gives pushing with its sign, the band and the corner's push point.

| Run | Branch held | tt | ss | ff |
|---|---|---|---|---|
| force-band | unit diode `Nsd` at the slices' drain `ib` | +0.127 (band 6) | +0.365 (band 6) | +0.078 (band 6) |
| force-band-share | as force-band, and the share diodes at the mirror diodes' drain | -0.086 (band 6) | +0.194 (band 7) | -0.156 (band 6) |
| force-share-out | share mirror outputs at their diodes' gate | -0.137 (band 6) | +0.141 (band 7) | -0.222 (band 6) |
| force-share-out, linear buffer capacitors | as force-share-out, with `Nk3`, `Nk4` replaced by linear 46 fF capacitors | -0.024 (band 6) | +0.329 (band 7) | -0.044 (band 5) |
| force-band-share-out, linear buffer capacitors | as above with `Nsd` held too | not run | +0.347 (band 7) | not run |

## Cause
The push bench holds the control voltages, so the slices' drain does not move with the supply and the band slices carry no excess there. The share mirrors and the tails carry about 0.2 each at every corner. Their outputs' drain voltages follow the supply (the mirror outputs see vdd less a diode's gate, the tails sit under the ring's vdd-referred levels), while their diodes see a gate voltage that does not.

The load term is the frequency's fall when the ring's levels rise with the supply at a fixed current and swing. Replacing the buffer's `nmos_slvt` capacitors `Nk3` and `Nk4` by linear ones takes most of it away at tt and ff, so it is mostly their capacitance rising as their gate levels rise. Hot, the low-threshold devices sit deeper in inversion and their capacitance moves less, which is why the load term at ss is half that at tt and ff.

In the design the load term offsets most of the excess cold and little of it hot. Removing the share mirrors' excess alone leaves ss at +0.14 and takes ff to -0.22. Removing the load term as well leaves the tails' excess, which at ss is larger (+0.33) than what the load term gave back. No single branch brings all three corners inside 0.2 %/%: the mirrors', the tails' and the load term's shares have to go together, or the supply must be kept from the ring's levels.

## Fix
Not fixed. A transistor-level regulation of the share mirrors' drains, the fourth recorded attempt (`doc/notes/pushing-share-mirror-regulation.md`, scratch runs of the schematic), gave 0.110, 0.198 and 0.177 %/% at tt, ss and ff: the mirrors' own excess goes, ss sits at the limit within what the runs resolve, the frequency gain rises by 6 to 17 % and a fast supply step moves the ring several times more than in the design, so it is not kept. The tails' excess and the load term remain. The row stays in the pending list as `quasip:spec:pushing`.
