# Filter common mode pulled too low

## What failed
The first closed loop at tt with N = 18 never locked. The feedback period stayed near 5.5 ns instead of 4 ns, and the filter common mode fell steadily from 0.49 V toward 0.36 V.

## Cause
The common-mode reference was an NMOS diode at about 0.36 V, while the steering pair and the preset table assume 0.47 V. The feedback then turned the pump sources almost off, so the second pump, whose outputs are the mirror diodes, sank its tail current from the diodes and starved the ring.

## Fix
The reference is a near-threshold PMOS diode from the supply (0.457 V at tt), and the feedback amplifier runs at four times Iref with a smaller capacitor, so the pumps are balanced before the detector is enabled.
