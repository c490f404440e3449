# Band search fails on the small step from band 1 to band 2

## What failed
The search case of the logic bench's test bench (`+case=search`) ended in `search_fail` for 2.5 GHz at N = 10 on the tt band table of a `signoff sim` run of the vco bench at tt on commit 4115064 with the largest-step line added to the bench (schematic). Its windows counted 86 (band 4), 65 (band 2), 63 (band 1) and 64 (band 2 again). Band 2 at 64 counts is the right band.

On the recorded tt table (`doc/results/band-tables.txt`), which the logic bench's `cold_tt_n10` case uses, the same search keeps band 2 at 250 MHz. With the reference moved by 0 to 0.04 % in 20 steps of 0.002 %, 4 of the 20 searches on the recorded table and 3 of 20 on the new run's table ended in `search_fail`, each with band 1 at 63 and band 2 at 64.

## Cause
The search refuses a window whose count does not rise by at least two when the band rises. The step from band 1 to band 2 is 1.043 at tt and ff (2.424 to 2.529 GHz and 2.211 to 2.307 GHz on the recorded tables), which near 2.5 GHz gives exact counts of 62.1 and 64.7, only 2.7 counts apart. Each window reads the floor or the ceiling of its exact count, and the Gray sample adds one more count of uncertainty, so the rise that the rule sees is 1 to 3 counts and depends on the phase of the feedback edges at the start of each window. The rule's two counts were set from a smallest step of about 3.5 counts near 64 on older tables.

The logic bench expects this case to lie near the edge of its rules and accepts `search_fail` there as a listed miss, so it does not fail.

## Fix
Not mended. Slices that make the steps equal take 2.5 GHz at tt into band 1 with counts of 63 and 70, but they move the lock point of 2.5 GHz at ff to the middle of band 2, where the peaking at N = 10 rises to 1.73 dB (`doc/notes/band-steps.md`). The search's rule and the recorded slices are unchanged, and the hazard is listed in `signoff/pending` as `search_small_step_tt`.
