# div2 ran free below 7 GHz

## What failed
With equal clock switches, the two CML latches raced through the balanced part of a sinusoidal input and oscillated at about 6.7 GHz at their output, so the division was wrong for inputs below 7 GHz.

## Cause
Both latches were transparent at the same time near the clock crossing, which closed a loop through the master and the slave.

## Fix
A small CML input buffer sharpens the clock, and each latch has lopsided clock switches (10 fins on the hold side, 2 on the sense side) and pairs (10 against 3 fins), so both latches hold near the crossing. No corner now oscillates with the input held static.
