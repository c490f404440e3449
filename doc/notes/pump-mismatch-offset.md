# Pump offset under mismatch

## What failed
With 20 mV / sqrt(nfin) threshold offsets on every device, 30 fixed seeds at tt gave a static phase offset of mean -46 ps and sigma 191 ps, so |mean| + 3 sigma is 620 ps against the 20 ps row. With mismatch only in the PFD and filter, the same figure was 3.9 ps.

## Cause
In the idle state each pump tail is steered into the opposite output, so the two PMOS sources and both tails run all the time. Their mismatch is a continuous differential current on the filter, which the loop cancels with a standing phase offset of about 2 ns times the current error over Icp. The budget of current mismatch times reset pulse does not apply to this topology.

## Fix
The first pump is now pulsed. Each tail reaches its output only while `up` or `dn` is high and otherwise sinks from a dump node that a holder in the filter cell keeps at that output's voltage, so no standing current reaches the filter. The common-mode sources then carry only the average pulse charge, and the detector's chop toggle swaps them between the outputs every reference cycle, so their mismatch cancels over two cycles. The pfdcp bench (schematic, 30 seeds, band 4) gives |mean| + 3 sigma of 9.3 ps at tt and 8.4 ps at ss. At ff it gives 109 ps: 28 seeds stay within 12 ps, but seed 1119 gives -185 ps and seed 1153 -30 ps, and their cause has not been found. Every ff seed failed its operating point and ran from a supply ramp, so the ff run took 22 minutes.
