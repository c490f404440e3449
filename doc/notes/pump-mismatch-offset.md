# Pump offset under mismatch

## What failed
With 20 mV / sqrt(nfin) threshold offsets on every device, 30 fixed seeds at tt gave a static phase offset of mean -46 ps and sigma 191 ps, so |mean| + 3 sigma is 620 ps against the 20 ps row. With mismatch only in the PFD and filter, the same figure was 3.9 ps.

## Cause
In the idle state each pump tail is steered into the opposite output, so the two PMOS sources and both tails run all the time. Their mismatch is a continuous differential current on the filter, which the loop cancels with a standing phase offset of about 2 ns times the current error over Icp. The budget of current mismatch times reset pulse does not apply to this topology.

## Fix
Not done yet. The candidates are to dump the idle tail current into a spare node so that only the pulses reach the filter, to chop the source and tail roles at half the reference rate, or to trim the pump at power-up with the PFD disabled. The row `static_phase_mismatch` stays listed until one of them is built.
