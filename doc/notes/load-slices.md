# Band current outgrowing a fixed symmetric load

## What failed
With one fixed load (4 and 4 fins a side) the replica amplifier ran `vbp` down to 0.13 V at ss in bands 5 to 7 and could no longer hold the swing. The top bands crowded together (3.48 to 3.51 GHz at the top of the control range) and the swing varied 13 % at ss. A bias-half slice added only on the stage outputs halved the ring frequency when it switched on.

## Cause
The band current spans 2.4 times while the load stays fixed, so the load's drive must be made up by `vbp` alone, and at ss and 125 C the bias half runs out of drive. The stage slice alone failed because the constant-delay buffer's bias halves share `vbp`: with `vbp` higher, the buffer load starved and the slow path slowed.

## Fix
The bias halves of the stage and of the buffer have slices on two gate lines, `vbp1` (band1) and `vbp2` (band2), which the bias generator sets to `vbp` when the bit is set and to `vdd` otherwise. The replica carries the same slices. `vbp` then stays between 0.28 and 0.33 V over every band at tt and ss. The pairs went from 8 to 16 fins (buffer 4 to 8), so they stay in weak inversion at the top band and the swing holds as the current rises.
