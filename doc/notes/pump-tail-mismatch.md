# Pump tail mismatch at the lower pump current

## What failed
After the pump ratios were set from the loop model (Icp1 about 3.7 uA at band 4 at tt), the pfdcp bench with the new chop toggle gave offsets of -15 to +15 ps over the first 17 seeds at tt and at ff, a sigma near 9 ps. For seed 1068 at tt, a run with the mismatch applied to the first pump alone gave -11.7 ps of the -14.5 ps that the whole draw gave. The detector alone gave 2.1 ps, the filter alone 2.3 ps, and the bias generator with the second pump 0.2 ps.

## Cause
Each tail was a stack of three 6-fin gates at 40 nm. At a few microamps these run in weak inversion, where the threshold offset of the stack (about 4.7 mV for each tail) unbalances the up and dn currents by more than 10 %. The offset is that imbalance times the reset pulse width.

## Fix
Each tail is a stack of six 12-fin gates, the same ratio of width to length at four times the area, so the current mismatch is halved while Icp1 stays within 3 % of its loop-model value (3.74 uA at tt and 4.70 uA at ff, band 4). The replica of the pump tail in the bias generator's pump 2 source bias (Nq1 to Nq6) follows the same stack. Both pumps gain six devices each and the bias generator three.
