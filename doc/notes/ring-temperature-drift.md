# Ring faster hot with a resistor-referred swing

## What failed
With the band current and the swing both taken from Iu = swing / Rref, band 0 at zero control still ran 13 % faster at 125 C than at -40 C (tt process, 0.70 V) with NMOS gate-capacitance loads on the outputs (scratch runs of the schematic).

## Cause
The delay cancels Iu only while the stage reaches its DC swing. The pairs run in weak inversion, so the stage gain goes as the swing over n kT/q and falls hot. The swing reached at speed dropped from 88 % to 72 % of its DC value between -40 and 125 C, and the ring ran faster by about that ratio.

## Fix
The output loads `Nk1` and `Nk2` are high-Vt PMOS devices from `vdd` (56 fins). Their gates sit within the swing of `vdd`, near threshold, so their capacitance rises as the threshold falls hot and offsets the faster stage. Because they are referred to `vdd` they do not add supply pushing. The buffer loads stay NMOS. At band 0 and band 4 the drift is 5.5 % and 6.1 %, but band 7 still falls 13 % hot, because the dynamic swing at the top band drops further.
