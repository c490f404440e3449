# Loop bench refused N from signoff sim

## What failed
`make loop`, the main job, stopped at once with "N must be one of 10, 12, 14, 16, 18 (got "18.0")". The same bench ran in `signoff run`.

## Cause
`signoff sim ... --at ndiv=18` passes the value as a real, so `SIGNOFF_NDIV` reads 18.0, while `signoff run` passes 18. The bench checked the text against the list of ratios.

## Fix
The bench reads N through `measure::ndiv_setting`, which takes a whole number written either way and still refuses a fraction, a word or a ratio that the counter does not have. The check of the ratio itself is unchanged, and both have tests.
