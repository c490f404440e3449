# Run length of the transient phase-noise check

## What failed
A first scratch run of the transient check at ss, with 120 periods after settling and seed 1 alone, gave L(1 MHz) = -65.3 dBc/Hz, with a floor of -106.4 dBc/Hz and 401 s of CPU time for the noise run. The committed run of 300 periods gave -67.1 dBc/Hz with the same seed and -65.8 dBc/Hz with seed 2, against -66.4 dBc/Hz from the model for the same injected noise. The scratch run had no model figure, because the model had no ring command at the time. One seed of 120 periods was too short to judge the model by.

## Cause
The check fits the growth of the crossings' variance over intervals of one to five periods as a straight line with an intercept, so that a crossing error which does not accumulate (the amplitude's recovery after a noise current, the interpolation of the crossing) cannot pass for diffusion. The intercept costs accuracy. Over synthetic runs of white period noise the fitted level spreads by 1.2 dB (one standard deviation) at 120 periods and by 0.75 dB at 300, so two seeds of 300 periods that differ by 1.3 dB are within the spread. A fit without the intercept would spread about half as much, but the intercepts of the three noise runs so far were -0.18, +0.08 and -0.01 times the period variance, and nothing guarantees that they stay small on a later design of the stage.

## Fix
The check runs 300 periods after 4 ns of settling with seeds 1 and 2, compares the mean of the two with the model, and prints each seed's spread on its result page, so that a difference can be weighed against it. The mean of the two seeds has a spread of about 0.5 dB and lies 0.0 dB from the model. A longer run narrows the spread as the square root of its length, at about 3.3 s of CPU time a period at ss.
