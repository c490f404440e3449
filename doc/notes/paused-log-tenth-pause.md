# Paused-run log check refused the tenth pause

## What failed
The dcm bench's first run stopped with "ngspice failed: doAnalyses: pause requested" at its tenth pause, although ngspice had run to the end.

## Cause
ngspice writes the number of a pause before "condition met" with a space before the colon up to the ninth pause ("9 : condition met") and without one from the tenth on ("10: condition met"). The log check of paused runs matched only the first form, so it took the line after the tenth pause for a failure. The loop bench's runs pause fewer than ten times, so they never showed it.

## Fix
The check accepts the number with or without the space, and `tests/loop_run.test` holds a log with pauses 9 to 11 and the same log with the tenth pause line garbled, which must fail.
