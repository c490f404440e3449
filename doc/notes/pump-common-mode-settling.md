# Second pump starved the ring after power-up

## What failed
With the detector held off, the ring inside the loop ran 30 % below the oscillator bench at the same band and control voltage (2.94 GHz against 4.46 GHz at tt, band 4).

## Cause
The pumps' common-mode loop starts from a pump gate at 0 V after the supply ramp, so the first pump lifts the filter common mode by about 15 mV. The feedback then holds the pump gate high while the 15 pF capacitors discharge at about 1 mV/ns. The second pump, which shares that gate and drives the mirror diodes, sinks about 12 uA from each diode all that time, which takes a third of the ring current.

## Fix
The loop bench first runs 40 ns with the detector off, reads the settled pump gate, common mode and ring frequency, corrects the control voltage, and starts the closed-loop run from those values. In the design, the pump's common-mode loop needs a start-up preset of its own, or a second pump that does not share its gate, before the control logic's start-up sequence is written. That work is listed in `signoff/pending`.
