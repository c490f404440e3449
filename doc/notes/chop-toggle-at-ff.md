# Chop toggle stuck at ff

## What failed
At ff (0.735 V, -40 C) the pfdcp bench gave seed 1119 an offset of -185 ps and seed 1153 -30 ps, while 28 seeds stayed within 12 ps. A rerun of seed 1119 that saved the detector's inner nodes showed `chop` high through every cycle, so the pump's common-mode sources were never swapped and their mismatch reached the filter in full.

## Cause
The toggle was a TSPC stage clocked by the reset pulse `rst`. At ff that pulse is only about 25 ps wide, and within it the output stage had to pull `chop` and its 16 fins of chop switch gates through the trip point of the complement inverter against the `chop` keeper. Without mismatch `chop` reached 0.26 V before the pulse ended and the keeper completed the transition. With the draw of seed 1119 it reached only 0.31 V, `chopb` stayed at 0.2 V, and the keeper pulled `chop` back up at every pulse. While the detector was disabled (`rst` held high) the toggle's inner node `tb` also floated at about 0.3 V, which is why the operating point of this cell was hard to find.

## Fix
The toggle is a static master-slave flip-flop clocked by `rst` and its own inverted copy. The master samples `chop` while `rst` is low, which is nearly the whole cycle. During the pulse the slave gate only has to flip the small node `sa`, and static inverters then drive `chop` and `chopb`, so the load on `chop` no longer has to move within the pulse. Both keepers are single RVT devices at 40 nm, weak enough to lose to the gates at every corner. While the detector is disabled the slave is open and the master holds, so every node is driven. The cell grew from 13 to 18 devices. The nominal and seed runs of the pfdcp bench at ff now show `chop` changing at every reset pulse.
