# Pump offset under mismatch

## What failed
With 20 mV / sqrt(nfin) threshold offsets on every device, 30 fixed seeds at tt gave a static phase offset of mean -46 ps and sigma 191 ps, so |mean| + 3 sigma is 620 ps against the 20 ps row. With mismatch only in the PFD and filter, the same figure was 3.9 ps.

## Cause
In the idle state each pump tail is steered into the opposite output, so the two PMOS sources and both tails run all the time. Their mismatch is a continuous differential current on the filter, which the loop cancels with a standing phase offset of about 2 ns times the current error over Icp. The budget of current mismatch times reset pulse does not apply to this topology.

## Fix
The first pump is now pulsed. Each tail reaches its output only while `up` or `dn` is high and otherwise sinks from a dump node that a holder in the filter cell keeps at that output's voltage, so no standing current reaches the filter. The common-mode sources then carry only the average pulse charge, and the detector's chop toggle swaps them between the outputs every reference cycle, so their mismatch cancels over two cycles. With the static chop toggle, the wider dump holders and the six-gate pump tails, the pfdcp bench (schematic, 30 seeds at 20 mV / sqrt(nfin), band 4, each seed from a supply ramp) gives these figures.

| Corner | offset_ps | Mean | Sigma | Nominal | Icp1 | Icp2 | Run time |
|---|---|---|---|---|---|---|---|
| tt | 12.6 ps | -0.33 ps | 4.11 ps | +0.23 ps | 3.74 uA | 9.41 uA | 333 s |
| ss | 14.4 ps | -0.34 ps | 4.70 ps | +0.29 ps | 3.14 uA | 7.73 uA | 343 s |
| ff | 13.1 ps | -1.20 ps | 3.98 ps | +0.18 ps | 4.70 uA | 11.95 uA | 399 s |

The run times are wall-clock times of one core with another run beside it on the machine, and include the 240 ns common-mode settling run that the bench used then (it now runs 320 ns). The seeds are measured at Vd = 0. At a nonzero control voltage the chopped sources add an offset of their own (see the note on chopped source charge), which the bench shows in the nominal offsets at Vd = -0.12 and +0.12 V.
