# Band step over 1.20 with slow passives on fast transistors

## What failed
At ff_rc_high (ff, 0.735 V, -40 C, R and C at +20 %) the step from band 5 to band 6 at zero control is 1.228 (2.663 to 3.270 GHz), over the 1.20 that the band search needs with one count of sampling error (schematic, vco bench in `make crossings` on commit 7506db6, `doc/crossings.md`). The other crossings give 1.177 (ss_cold), 1.147 (ff_hot) and 1.121 (ss_rc_low), all between bands 5 and 6 but the last, which is between bands 3 and 4.

The target midway across the step (2.951 GHz at N = 14) was still found. Its windows counted 58 in band 5 and 71 in band 6, and the search kept band 5, whose count lies 6 from 64. With the reference moved by 0 to 0.04 % in 20 steps (development runs of the same search on the same table), band 5 was kept at every step.

## Cause
The band 5 to 6 step was already the largest at ff, 1.200 on the slices of variant A2 (`doc/notes/band-steps.md`), and it grows further with slow passives on the cold die. Why it grows there has not been analysed.

## Fix
Not mended here, because the bias generator and the ring are being redesigned in parallel. The crossing page now holds the largest step to 1.20 at every crossing, so the redesign's band slices will be checked against it on the next `make crossings`.
