# Model bench stopped when the ring could not reach its target

## What failed
The planted fault of the second pump's bias mirror with twice its fins was not caught in the sign-off run: at ss the model bench stopped with "control_for: target lies outside the curve", so the bandwidth row had no figure at ss and no item could go from pass to fail.

## Cause
The second pump's tails pull their current out of the mirror diodes, so doubling it starves the ring: with the fault at ss, band 7 ends at 4.06 GHz at the top of the control range (4.72 GHz without it), and 4.5 GHz is out of reach. The operating-point search then had no control voltage to give.

## Fix
A target beyond the band's reach leaves the loop at the end of its control range, so the model bench now takes the loop's parameters there and says so in its log; the range rows judge the reach itself. With the fault at ss the model bench then gives 13.4 MHz at N = 18 and 15.6 MHz at N = 10, both above 12.5 MHz (scratch run of the faulted copy, model bench at ss). The design itself reaches 4.5 GHz at every corner, so its figures are unchanged.
