# Time step collapse at ff with a 4 ps step

## What failed
Some oscillator points at ff (-40 C) stopped just after the supply ramp with "Timestep too small" on `band0`, for example band 0 at zero control.

## Cause
The collapse is numerical. The same deck ran to the end with a 2, 3 or 5 ps maximum step, and with small unrelated changes to the netlist.

## Fix
Every deck is rerun at 0.75, 0.6 and then 0.5 of its maximum step when its log shows this failure, and the bench says so on stderr. Any other failure, or a collapse at every step, still stops the bench. The loop bench repeats its probes and its run together at the smaller step, as its own note describes.
