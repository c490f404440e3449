# TSPC counter leaked at ff, 125 C

## What failed
At ff, 125 C and a 0.75 GHz input, nsel 1 to 3 miscounted.

## Cause
The precharged nodes leaked 0.25 uA through the SLVT evaluate device during the long clock phase.

## Fix
That evaluate device is RVT (6.5 nA of leakage), and the counter still runs above 10 GHz at every corner.
