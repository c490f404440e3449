# Ring faster hot with a resistor-referred swing

## What failed
With the band current and the swing both taken from Iu = swing / Rref, band 0 at zero control still ran 13 % faster at 125 C than at -40 C (tt process, 0.70 V) with NMOS gate-capacitance loads on the outputs (scratch runs of the schematic).

## Cause
The delay cancels Iu only while the stage reaches its DC swing. The pairs run in weak inversion, so the stage gain goes as the swing over n kT/q and falls hot. The swing reached at speed dropped from 88 % to 72 % of its DC value between -40 and 125 C, and the ring ran faster by about that ratio.

## Fix
The output loads `Nk1` and `Nk2` are high-Vt PMOS devices from `vdd` (56 fins). Their gates sit within the swing of `vdd`, near threshold, so their capacitance rises as the threshold falls hot and offsets the faster stage. Because they are referred to `vdd`, the supply does not move their bias. The buffer loads stay NMOS. The drift run (`make drift`, schematic) gives 7.3 % at band 0, 4.1 % at band 4 and 11.2 % at band 7, so only the middle band meets the 5 % limit. Band 0 still runs faster hot and band 7 slower, because the swing reached at speed falls further hot at the top band, and one capacitance law cannot offset both.
