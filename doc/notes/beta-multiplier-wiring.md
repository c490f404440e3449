# Beta multiplier left open

## What failed
The first bias generator settled at the same current for any value of the reference resistor.

## Cause
The multiplier's wide NMOS drained into an unused node instead of the PMOS diode, so no current flowed in the resistor and the start-up circuit alone held the bias.

## Fix
The wide NMOS drains into the PMOS diode (`kick`). The operating point then showed the resistor's drop and the current following the resistor (2.9, 7.6 and 23 uA for 20, 10 and 5 kohm).
