# Preset pushed the common-mode reference to the supply

## What failed
With the preset closed, the operating point of the detector and pump bench put the common-mode reference at 0.69 V instead of 0.46 V at tt, and the filter followed it.

## Cause
The preset ties both filter nodes to vcmref, and the common-mode feedback compared the filter with that same node. Its input error was then zero whatever happened, so its output sat at the balanced level of its mirror load (about 0.36 V). At that gate the first pump's sources carried tens of microamps into vcmref, whose diode can only source current.

## Fix
The feedback compares the filter with its own copy of the reference (Ncmr2, Npcmr2), so the loop stays closed while the preset holds vcmref and turns the sources off when the preset node rises. The pump sources are RVT, so that the feedback's balanced output already puts them near the pulse-average current of about 0.3 uA.
