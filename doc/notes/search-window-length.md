# Band search window one cycle long

## What failed
In the first logic bench run, the target midway between bands 1 and 2 at tt (2.726 GHz, N = 14) locked in band 1, whose exact count at zero control is 56.5 and lies outside 64 ± 7. Every other case passed, because their counts were far enough inside the window.

## Cause
The search took the window's start count on the last settling cycle and its end count in the decision cycle, one cycle after the 64th counting cycle, so every window spanned 65 reference cycles. 56.5 became 57.4 and was read as 57, inside the window.

## Fix
The count is latched on the 64th counting cycle and the decision uses that latched count. The same case now ends in `search_fail`, as the band table demands, and is a listed miss of the band step. The logic bench's expected counts come from the band table and not from the logic, so a window of the wrong length shows up in the cases nearest the window's edges.
