# Pushing at ss set by the ring current's excess over Iu

## What failed
This is the third recorded attempt at the pushing row, and it did not bring the figure under the specification's 0.2 %/% at every corner. No design change from it is kept, so the best figures stay those of the design as it stands: 0.33 %/% at tt (band 5), 0.68 %/% at ss (band 7) and 0.15 %/% at ff (band 4). The tt figure is from the `push` bench, the ss and ff figures from scratch runs of the schematic at the same bands and zero control, 0.99 and 1.01 of the corner supply (0.678 and 0.677 %/% at ss, 0.144 and 0.154 %/% at ff).

## Cause
The probe measured the currents along the bias chain and the ring with 0 V ammeters in a scratch netlist, averaged over the last 3 ns of a 6 ns oscillator run at each supply. The sensitivities below are (dI/I)/(dV/V) over the two 1 % steps.

| Current | ss, band 7 | ff, band 4 |
|---|---|---|
| Iu, the resistor current (and so the swing) | 0.62 | 0.32 |
| Share diodes `Npdf` and `Npds` | 0.79 | 0.32 |
| Mirror diodes `Ndf` and `Nds` | 1.10 to 1.18 | 0.53 to 0.54 |
| Ring tails `Ntf` and `Nts` (stage 0) | 1.23 to 1.30 | 0.68 |

Pushing is close to the ring current's sensitivity less the swing's, less the load term. The excess of the ring current over Iu is 0.65 at ss (0.17 in the band slices and steering pair, 0.35 in the share mirrors, 0.13 in the tails) and 0.36 at ff (none in the band current, 0.21 in the mirrors, 0.15 in the tails). Hot, the load term is near zero, so the ss figure is the excess itself. Cold, the load term takes off about 0.21, which gives 0.15 at ff. The second attempt traced that term to the gate loads `Nk1` and `Nk2`. Note that Iu, and with it the swing, moves twice as much at ss as at ff. The likely source is the drain of `Nua`, which follows the supply while the sense diode's does not, but this was not separated.

To meet 0.2 %/% at ss the excess there must fall by at least 0.45, and the load term at ff must then shrink with it, or ff turns negative beyond -0.2 %/%.

## Fix
Not fixed. The following scratch runs of the schematic were made and none is kept.

| Change | Result |
|---|---|
| `Nk1` and `Nk2` as 56-fin `nmos_rvt` from `vss` in place of the high-Vt PMOS | ff band 4: 2.66 GHz, 0.02 %/%. ss band 7: 3.30 GHz, 0.57 %/%. The ring lost a quarter of its speed and ss moved little. |
| Share mirror outputs (`Npmf`, the three into `vbn_slow`, the two into `vbn_cons`) through one PMOS cascode per diode line with its gate on `vlowref` | The mirrors ran out of drain voltage. With 4, 8 and 4-fin cascodes the ss diode currents fell from 26.1 to 11.9 uA, with 16, 32 and 16 fins to 18.1 uA, and their sensitivity rose to 1.47 and 1.20. |

A gate-capacitance characterization (each load flavour at 10 fins, gate ramped over the supply at each corner) showed why no load type alone can help. Every PMOS load from `vdd` slows the ring more for a larger swing at all three corners, and every NMOS load from `vss` slows it more for a higher supply. Both terms are strongest cold, where the excess is smallest. In the ring the PMOS term is near zero at ss although the device's capacitance still grows with the swing there, so another part of the stage cancels it hot. That part was not identified.

The excess has to be removed in the bias chain. The share mirrors need a cascode that keeps their drain voltage near the diode's (the self-cascode of the second attempt took their share at ss from 0.35 to 0.12), the band slices need their drain held against the steering pair's drain-induced shift, and the tails need either more output resistance or the tail servo of the first attempt. Each of these adds devices and, as the earlier attempts showed, moves the swing over the bands, so the swing correction must be designed with them.
