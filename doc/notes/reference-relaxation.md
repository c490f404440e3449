# Threshold-referenced current source in relaxation

## What failed
The first resistor-referred reference took Iu = V(sense) / Rref, with the resistor on the `sense` gate line itself. In the bias generator it never settled: `sense` swung between 0.21 and 0.30 V with a period near 6 ns at tt, 25 C, while the same four devices alone settled in a few nanoseconds.

## Cause
The reference has a fast positive loop (the PMOS mirror into the high-impedance node and back through the follower) and a negative loop through the resistor node. With every band slice, mirror and amplifier tail on `sense`, the resistor node carried the largest capacitance in the block, so the negative loop was the slow one and the circuit latched and relaxed against the start-up detector.

## Fix
The reference is now a PMOS one: Iu flows from the supply through Rref into `vlowref`, whose drop is the gate drop of the one-fin `Npa` at Iu. `Npb` passes Iu into a separate three-fin diode, which is `sense`. The heavily loaded node is now inside the positive loop, which makes it the slow loop, and the reference settles at every corner and at -40 and 125 C. The start-up detector's NMOS went from 2 to 4 fins, so its threshold (0.18 V at 125 C) stays below `sense` (0.21 V at 125 C).
