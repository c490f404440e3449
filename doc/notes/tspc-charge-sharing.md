# TSPC counter miscounted at nsel = 0

## What failed
At 4.25 GHz with nsel = 0 the counter divided by 4 and 5 alternately.

## Cause
The first node of the feedback stage floats low while the clock is high, and the internal nodes of the disabled feedback branches pulled it to 0.2 V, which slowly discharged the next precharged node.

## Fix
The select transistors sit next to that node, so a disabled branch is cut off from it.
