# Ring tails starved at the top band

## What failed
With each ring tail at twice the width of its 4-fin mirror diode, the ring current rose only 1.4 times from band 0 to band 7 while the band current rose 2.1 times.

## Cause
The slow diode carried up to 1.5 Ib, 32 uA per fin at band 7, so its gate line reached 0.5 V. Each tail then needed more drain voltage than the pair's common source (0.21 V) left it.

## Fix
The diodes have 8 fins and every tail mirrors them 1:1, and the reference is set for a band 0 current near 30 uA. The stage current is 1.5 Ib and the buffer's 0.75 Ib.
