# Loop not settled within the run

## What failed
In the sign-off run at tt with N = 18 the loop pulled a 100 ps phase step to about +3 ps, but the last 20 of its 60 reference cycles still spread 7 ps against the 4 ps lock bound, so `locked` was 0. With N = 10 the offset sat near -65 ps and was still moving at cycle 60, and at ss the loop was at -135 ps and settling.

## Cause
Two causes were found before this run. The second pump shared its source bias with the first, so every common-mode move of the filter starved or fed the mirror diodes and the ring slowed by up to 30 %. With the second pump biased from a replica of its own tail, the step response became clean, but the loop's settling time is about 40 reference cycles at tt, and the run stops at 60 to stay inside 30 minutes. The offset near -65 ps at N = 10 points to a static imbalance of the second pump, which the first pump must then cancel with a standing phase error.

## Fix
Not done yet. The next steps are to raise the loop bandwidth toward the 8.8 MHz aim (it is about 2 MHz now), to balance the second pump against its diodes, and to give the run the cycles it needs within its time. The rows stay listed until then.
