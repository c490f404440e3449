# PFD dynamic node leaked at 125 C

## What failed
At 125 C the precharged node of each PFD flip-flop drifted high at about 0.13 mV/ps, enough to move the reset timing within a reference period.

## Cause
The precharge PMOS were SLVT devices, whose off current at 125 C charged the node.

## Fix
The precharge PMOS are LVT. RVT devices stopped the operating point converging at -40 C, so LVT is the compromise.
