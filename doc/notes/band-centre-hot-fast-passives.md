# Band centres at the passives' crossings

## What failed
The outer bands' centres at zero control missed their rows at the two crossings that set the passives against the transistors (schematic, `make crossings`, `doc/crossings.md`):

| Crossing | Row | Figure | Limit | Band search |
|---|---|---|---|---|
| ss_rc_low (ss, 0.665 V, 125 C, R and C at -20 %) | band_centre_low | band 0 at 3.172 GHz | at most 2.7 GHz | 2.5 GHz (N = 10) counts about 81 in band 0 |
| ff_rc_high (ff, 0.735 V, -40 C, R and C at +20 %) | band_centre_high | band 7 at 3.755 GHz | at least 4.1 GHz | 4.5 GHz (N = 18) counts about 53 in band 7 |

By the search's rule, which keeps a band only if its count lies within 64 ± 7, the search ends in `search_fail`, so the loop cannot start at N = 10 at ss_rc_low or at N = 18 at ff_rc_high. The logic bench was not run at the crossings. Since then `make crossings` runs the logic's search in Icarus on each crossing's band table and the loop bench at both settings. On commit 7506db6 the search ended in `search_fail` for 2.5 GHz at ss_rc_low (windows 118, 96, 86 and 82 in bands 4, 2, 1 and 0) and for 4.5 GHz at ff_rc_high (31, 46 and 53 in bands 4, 6 and 7), and the loop bench stopped on its own search at both, as the rule predicts. With the reference moved by 0 to 0.04 % in 20 steps (development runs of the same search on the same tables), both ended in `search_fail` at every step, and every other target of the page was found at every step. The range itself is still covered: band 0 reaches down to 2.450 GHz at ss_rc_low and band 7 up to 9.161 GHz at ff_rc_high, so output_low and output_high are met.

## Cause
At a fixed band the ring speeds up with temperature (29.6 % from -40 to 125 C at band 0 at tt, `doc/results/drift.md`) as well as with faster passives. The bands were centred from the corners, where the fast passives come with the cold die (ff) and the slow passives with the hot die (ss), so the two effects partly cancel there. At the crossings they add. Band 0's centre runs from 1.329 GHz (ff_rc_high) to 3.172 GHz (ss_rc_low), and band 7's from 3.755 GHz (ff_rc_high) to 5.878 GHz (ss_rc_low).

## Fix
Not mended. Meeting both rows needs band 0 about 15 % lower at ss_rc_low and band 7 about 9 % higher at ff_rc_high at once, so shifting the bands cannot do it. The span of the bands must widen by about 1.28, somewhat more than one band step, or the drift with temperature must be cured first. The misses stand in the pending list.
