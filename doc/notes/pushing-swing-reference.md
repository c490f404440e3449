# Pushing left by the load capacitance's swing dependence

## What failed
Removing the supply dependence of the ring current alone did not bring pushing under 0.2 %/% at every corner. At each corner's push point (ss band 7, tt band 5, ff band 4, zero control, scratch runs of the schematic with 0 V ammeters added) the design as it stands gave 0.67 %/% at ss, and the `push` bench had given 0.33 and 0.12 %/% at tt and ff. With the swing taken from a copy of the ring current's path, which rises with the supply as the ring current does, it became 0.26, -0.16 and -0.47 %/%. The sign at ff turned because the ring slowed more than the swing rise explains.

## Cause
The frequency goes as the ring current over the swing, and the supply reaches both. At ss, band 7, a 1 % supply step raised the unit current Iu (and with it the swing) by 0.62 %, the band current by 0.77 %, the mirror diode currents by 1.1 % and the ring tails by 1.25 %. The band slices, the PMOS share mirrors (their drains see the whole supply step) and the ring tails (their drains follow the supply) each add 0.13 to 0.35 %/% over Iu.

A swing that rises with the supply also slows the ring through the gate-capacitance loads `Nk1` and `Nk2`. These high-Vt PMOS devices sit near threshold over the swing, so their capacitance grows with the swing, and most so when cold. Per unit of swing change the extra slowing was about 0.8 at ff (-40 C), 0.2 to 0.3 at tt and near zero at ss (125 C). A swing that tracks the ring current cancels the ss excess but overshoots at ff, and a swing that tracks Iu alone leaves the ss excess.

## Fix
Not fixed, and neither change below is kept. In the scratch runs the share mirrors were self-cascoded: a wide 20 nm top device with the mirror's own gate held each mirror drain near the supply less a gate drop, which took the mirror diodes' excess at ss from 0.35 to 0.12 %/%. The replica amplifier held the replica output at `vswing`, the drop across a resistor of a copy of one Iu through a slice, a steering pair copy, a share diode and cascoded mirror, a tail diode and a tail whose drain sat at the ring's low level. Both together gave 0.33, 0.01 and -0.22 %/% at the push points, but the `vco` bench (schematic) then gave a swing variation of 22.8 % at tt and 11.9 % at ss, against 7.8 % and 5.5 % before, because the swing fell with the band current (ss: 0.38 V at band 0, 0.34 V at band 4). Halving `Nk1` and `Nk2` (28 fins) with the copy but without the mirror cascodes gave 0.09 %/% at ss (band 6) and 0.13 %/% at tt in the `push` bench, but 0.62 %/% at ff.

The load capacitance's swing dependence at ff has to go before a swing reference can cancel the ring current's supply dependence at every corner, and the swing must then be made flat over the bands by its own means.
