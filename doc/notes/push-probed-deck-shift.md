# Pushing moved by the probed decks at ff

## What failed
The push bench now runs its three supplies in the oscillator with probed copies of stage 0 and the bias generator, whose ammeters are 0 V sources. At ff this moved the pushing figure from 0.0901 to 0.0791 %/% (`signoff sim` of the push bench on commit 4dd4cec, schematic, against the same bench with the copies left out, run from a scratch script on the same commit). At tt and ss the figure moved by less than 0.002 %/% against the clean-clone CI run of commit cdd6fde (0.1268 against 0.125 and 0.3455 against 0.344).

| Supply at ff (V) | Plain deck (GHz) | Probed deck (GHz) |
|---|---|---|
| 0.7350 | 4.48788 | 4.48859 |
| 0.7277 | 4.48616 | 4.48630 |
| 0.7423 | 4.49193 | 4.49214 |

## Cause
A 0 V source changes no current or voltage, so the shift is numerical. The nominal run moved by 158 ppm and the two others by 31 and 47 ppm, which is of the same order as the 66 and 87 ppm that changes of deck text without a change of value gave before (pending row deck_text_sensitivity). A 1 % supply step turns 100 ppm into 0.01 %/% of pushing, so the figure is resolved to about that much at every corner.

## Fix
None. The pushing figure and the branch figures come from the same three probed runs, so they belong to one solution. The ff figure stays well inside its limit.
