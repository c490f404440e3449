# Ring term of the jitter estimate at the ring's harmonics

## What failed
The jitter estimate read each ring stage's white noise at 300 MHz and applied it to the whole rms of the ISF, with flicker through the ISF's DC value. A transient check that injected noise at the buffer nodes of the ring gave -60.2 dBc/Hz at 1 MHz, against -56.5 dBc/Hz from the estimate as coded and -60.3 dBc/Hz with the levels taken at the harmonics. At ss the ring term read 14.95 ps of the 15.76 ps in all (model bench, clean-clone sign-off run of commit c731691).

## Cause
Noise at an offset f from the ring's frequency comes from the stage's noise near each harmonic k f0, through the ISF's coefficient k, and from the noise near DC, through its DC value. The stage's noise current is not white up there. In the differential probe at ss it falls by 2 dB from 300 MHz to 4.5 GHz and by 4 dB to 9 GHz, because the constant-delay buffer of the slow path has its pole near 1 GHz, and it flattens out above about 20 GHz.

## Fix
Each Fourier coefficient of the ISF, weighted by the stage's noise amplitude over the cycle, now takes the noise at its own harmonic, and the DC coefficient the noise at the offset itself, flicker included. The model reads as many harmonics as leave under 1 % of the ISF's power beyond them, which is 6 at ss (the remainder beyond 5 is 1.02 %, beyond 6 it is 0.82 %), and it takes what is left beyond the last at that harmonic's noise. The `.noise` sweep runs to 100 GHz so that the stage's table reaches them; a table that stops short is refused. At ss, on the same tables, the ring term falls from 14.95 ps to 11.31 ps (2.42 dB in power) and the free-running ring's L(1 MHz) from -64.26 to -66.68 dBc/Hz (model bench at ss on commit 332871d, schematic-fed model estimate).

The absolute figures of the transient check were taken on its own set-up and were not repeated here, so only the change of about 2.3 dB is compared. The `ring` command of the model gives the free-running figure by the same code for such a check.
