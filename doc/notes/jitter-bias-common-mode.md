# Common-mode noise of the band current

## What failed
The jitter estimate counted only the noise current moved between the bias generator's two mirror diodes. Noise in the band current Ib, which reaches both diodes alike, was left out, although every ring tail follows it while the replica servo holds the swing. Once measured, it is the largest source of random jitter: 25.66 ps at ss of 28.48 ps in all, against 11.31 ps from the ring stages (model bench at ss on commit 332871d, schematic-fed model estimate).

## Cause
Ib is a mirror of the reference branch, which carries 4.2 µA at ss, scaled up to 52.5 µA at band 7 by the band slices, and nothing filters the mirror's gate line. The noise of the mirror's diode device and of Rref is thus multiplied by the mirror ratio. At 10 MHz, a breakdown of the bias generator's `.noise` deck by device gives 62 % of the common-mode current from the diode device (`Nsd`), 16 % from Rref and 6 % from `Nua`. The common-mode density into each diode is 1.0e-22 to 1.2e-22 A²/Hz from 1 to 50 MHz, and a common-mode current moves the frequency by 1.43e14 Hz/A, 1.9 times the frequency step per ampere moved between the diodes.

## Fix
The model bench now measures the common-mode current with its own `.noise` probe and its own df/dI, from two oscillator runs with a 1 µA DC probe current into and then out of both diodes, and the estimate counts it as `rj_bias_cm_ps`. The circuit is not changed here. A fix in the bias generator, for example a filter on the band mirror's gate line or a larger reference current with a smaller mirror ratio, must bring this term well under the 4 ps row before the ring's power matters.
