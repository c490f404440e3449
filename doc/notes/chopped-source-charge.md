# Chopped sources load the filter at a nonzero control voltage

## What failed
The pump compliance testbench (`cp_block`, schematic, tt, no mismatch) gave a static phase offset of +166 ps at Vd = +0.12 V and -168 ps at -0.12 V at band 1, and +-240 ps at +-0.17 V, against +0.2 ps at Vd = 0. At band 5 it gave -106 ps at -0.12 V. The up and dn currents stayed within 1.5 % (band 1) and 3.4 % (band 5) of their value at Vd = 0 over the whole range, and Vd did not move while the pump was idle.

## Cause
The chop switches connect each common-mode source to `outp` in one cycle and to `outn` in the next. The source's own node (the drain of its 40-fin stack and two chop switches) then swings by Vd at every toggle, and the charge that this takes moves the two filter nodes towards each other. The chopped sources therefore act as a switched-capacitor resistor across the filter, of about 1.5 fF switched at the reference rate, and the loop must cancel its current with a static phase error proportional to Vd. With the toggle's slave gate tied off, so that `chop` stayed fixed, the same run gave +5.7 ps at Vd = +0.12 V, which confirms the cause. The pfdcp bench does not see this, because it runs at Vd = 0.

## Fix
Reduced, not removed. Any swap of a node between two outputs at different voltages takes this charge, so a smaller source node (a cascode between the stack and the chop switches) only scales it down, by roughly the ratio of the node capacitances. A fix must keep the source node at a fixed voltage while it is swapped, or give up chopping and meet the source mismatch by size and current. Until then the static phase error of the closed loop depends on the control voltage at lock, and the `static_phase` row must be judged at the control voltages that the loop actually settles at.

The swapped node is now small: the top device of each source stack has 4 fins instead of 40 and the chop switches have 2 fins instead of 8, with the second pump's replica changed to match. The nominal offset at -0.12 and +0.12 V fell to -27 and +27 ps at tt (band 4) and -19 and +19 ps at ff (pfdcp bench, schematic), and the loop at tt with N = 10 then locked. It costs elsewhere: the filter's common mode at ss takes 666 ns to settle from power-up instead of 245 ns, so the pump and loop benches run their settling to 800 ns, the pfdcp figure rose from 12.6 to 16.4 ps at tt and from 13.1 to 18.0 ps at ff, and the narrow top device unbalances the second pump at ss enough to move the loop's control voltage there from +0.011 to +0.045 V. A top device of 12 fins gave -32 and +33 ps at tt and -55 and +55 ps at ss and still did not settle at ss within 320 ns. The offset still moves with the control voltage by more than the 2 ps that the static phase budget gives leakage, so the item stays listed. Holding the swapped node at a fixed voltage (cascoded switches) would remove it, but leaves about 0.14 V of headroom at ss.

The `cp_block` testbench now corrects the filter start so that the control voltage is held at the intended value when the first pulse comes (it lost about 5 % while the supply ramped). With that, it gives -177 and +175 ps at -0.12 and +0.12 V at band 1 and -111 and +111 ps at band 5 (schematic, tt). The pfdcp bench prints the nominal offset at both ends of the range as `offset_low_ps` and `offset_high_ps`. A pump without chopping is described in the note on unchopped pump sources.
