# Time step collapse at ff with a 4 ps step

## What failed
Some oscillator points at ff (-40 C) stopped just after the supply ramp with "Timestep too small" on `band0`, for example band 0 at zero control.

## Cause
The collapse is numerical. The same deck ran to the end with a 2, 3 or 5 ps maximum step, and with small unrelated changes to the netlist.

## Fix
`vco_run` reruns a point once with a 3 ps maximum step when the log shows this failure, and says so on stderr. Any other failure, or a second collapse, still stops the bench.
