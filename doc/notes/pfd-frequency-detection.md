# PFD lost frequency detection

## What failed
The first PFD dropped `up` on the falling edge of its clock, so with `fb` at 200 MHz against a 250 MHz reference the net charge did not show a clear sign.

## Cause
The clock PMOS on the first dynamic node of the flip-flop let that node fall with the clock, which cleared the stored one.

## Fix
The clock PMOS was removed from that node and a weak keeper added. The PFD bench now gives a net output of +0.97 for `fb` at 200 MHz and -0.96 at 300 MHz at every corner.
