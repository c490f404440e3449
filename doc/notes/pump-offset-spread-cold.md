# Pump offset spread when cold with slow passives

## What failed
The pfdcp bench missed static_phase_mismatch (20 ps) at both cold crossings, where the capacitors and resistors are at +20 % (schematic, `make crossings`, `doc/crossings.md`):

| Crossing | offset_ps | Mean (ps) | Sigma (ps) | Worst seeds (ps) |
|---|---|---|---|---|
| ss_cold (ss, 0.665 V, -40 C) | 36.7 | -1.4 | 11.7 | 1357 at -47.1 |
| ff_rc_high (ff, 0.735 V, -40 C) | 27.0 | -1.0 | 8.7 | 1357 at -23.3, 1510 at +20.9 |

At the corners the same bench gives 18.1, 15.5 and 16.5 ps at tt, ss and ff, with sigmas of 5.8, 5.1 and 5.4 ps (clean-clone sign-off run of commit 6e85e41).

## Cause
Two causes add. First, the bench holds each seed for three reference cycles before the detector starts, and at these crossings the seeds have not settled by then. At ss_cold seed 1357 gives -47.1, -27.2, -16.1, -15.5 and -15.4 ps after holds of 3, 15, 40, 100 and 200 cycles, and seed 1476 gives -16.8, -3.4 and -3.4 ps after 3, 40 and 100 cycles. Second, the settled spread itself is wider than at the corners. With a hold of 40 cycles for all 30 seeds the bound is 23.5 ps at ss_cold (mean -1.0, sigma 7.5 ps) and 27.6 ps at ff_rc_high (mean -1.5, sigma 8.7 ps), where seed 1221 settles to -31.0 ps (-9.7 ps at ff with the bench's own hold) (development runs of the bench's own procedures on commits a0b3904 and dfb1be8). Why the settled spread grows when the die is cold and the passives are slow has not been analysed.

## Fix
Not mended. A longer hold would change every seed's figure at the corners and lengthen the CI run, and it would not bring either crossing within 20 ps. The miss stands in the pending list.
