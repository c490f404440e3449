# No divider edge at ff in the loop

## What failed
At ff (0.735 V, -40 C) the loop bench's 16 ns probe with the detector held off gave no rising edge on `fb` after 12 ns, although the ring ran at 4.496 GHz, so the loop run stopped. The divider's own bench counted correctly at ff up to 10 GHz at its input.

## Cause
The divider's tails mirrored `vbias`, the bias generator's fixed bias, while its own bench fed that node from an ideal 20 uA. On the ring at ff, `vbias` sat at 0.277 V on its 2-fin diode, a few microamps, and the input buffer's outputs swung only 0.665 to 0.735 V (ring at band 0 and at band 7, taps 0.48 to 0.72 V). The clock switches are lopsided (10 fins on the hold side, 2 on the sense side), so with 70 mV of clock the sense side never took the tail and both latches held.

## Fix
`div2` biases itself. A fully-on 1-fin RVT PMOS feeds an 18 uA diode at tt, and every tail mirrors that diode. The reference is the same kind of device as the triode loads, so the product of tail current and load resistance, which is the swing, follows the loads over process, supply and temperature. The `vbias` port stays so that the loop netlist is unchanged, and it is not connected inside the cell. The CML-to-CMOS converter was dropped at the same time, because the latch now swings from about 0.16 V to within 40 mV of the supply, past the threshold of a plain inverter. That leaves 29 devices in place of 32.

The divider block testbench (`benches/div2_block.tcl`) now drives `div2` from the real ring with its bias generator, start-up and loads, at the lowest band (band 0, Vd = -0.12 V) and the highest (band 7, Vd = +0.12 V), and then from a sinusoid at the ring's levels behind 1 kohm at 0.15 and 0.35 V of swing on each side.
