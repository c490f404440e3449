# Correlated noise of the bias lines

## What failed
The jitter estimate counted the bias generator through two current probes on the mirror diodes: the current moved between them (`rj_bias_ps`, 4.71 ps at ss) and the current into both alike (`rj_bias_cm_ps`, 25.66 ps). It left out the noise on vbp, vbn_cons, vbp1 and vbp2, which the generator drives into every ring stage as well, and it added the two probes as independent sources. The common-mode term was the largest source of the 28.48 ps in all (model bench at ss on commit 332871d, schematic-fed model estimate).

## Cause
The common-mode probe referred every device's noise to a current into the diodes and took the frequency through the oscillator's response to such a current, which includes the replica servo lowering vbp to hold the swing. Most of that noise came from the reference branch (`Nsd` 62 % and Rref 16 % of the current at 10 MHz). The reference branch sets the replica's swing through Iu as well as the band current, so the servo does not answer its noise as it answers a current injected into the diodes, and the two changes largely cancel in the stage delay. Devices whose noise reaches vbp or vbn_cons without passing through the diodes, such as the replica's tails and the constant-delay mirror, were not counted at all, nor was the second pump's noise into both diodes alike.

## Fix
The bench now measures the ring's df/dV on each of the six lines with the others held, in one 15.5 ns transient with each line stepped by +2 mV and -2 mV in turn, and runs one `.noise` analysis of the bias generator whose output is the ring's frequency, the sum of the six line voltages weighted by those gains. The model takes that density as the bias generator's frequency noise, with every correlation between the lines kept, and splits the second pump off as before. The two common-mode oscillator runs remain as a cross-check: the gains times their line moves, and the noise deck's probe, give the measured common-mode df/dI within 0.1 % at ss and tt and 0.3 % at ff.

At ss the bias generator's two terms of 4.71 and 25.66 ps become one of 14.91 ps, the second pump's term rises from 1.54 to 3.49 ps, and `rj_ps` falls from 28.48 to 19.04 ps (model bench at ss on commit 127850c, schematic-fed model estimate). At 10 MHz `Nsd` and Rref now give 4.9 % and 2.3 % of the frequency noise, and the largest shares are `Nua` (11.4 %) and the replica's tail devices (17.0 % together). vbn_cons, which was not counted before, is the largest single line at 10.21 ps alone.

The first sensitivity run held each window for 1 ns after 0.3 ns of settling, with 3 ns of lead, 3 mV steps and a maximum step of a hundredth of the period, and took 58 s at ss. With 0.7 ns windows, 1.5 ns of lead and a fiftieth of the period it took 25 s and gave every gain within 0.3 % of the first run's. At ff those 3 mV steps gave vbn_fast slopes of 44.65 GHz/V above and 40.22 GHz/V below its mean, 10.1 % of the largest gain apart, and the model refused the gains (model bench at ff on commit 4f2e723). With 2 mV steps the same slopes are 43.81 and 41.07 GHz/V, 6.2 % apart, the central gain moves by less than 0.1 %, and the common-mode cross-check agrees within 0.3 % (model bench at ff on commit 127850c). The circuit is not changed here. The estimate still misses the 4 ps row at ss by almost five times.
