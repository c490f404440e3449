# Unchopped pump sources

## What failed
The first pump was tried without chopping, to remove the switched source node that loads the filter at a nonzero control voltage (see the note on chopped source charge). The chop switches were taken out, each source stack drove its own output, and the chop toggle was removed from the detector. Every figure below is from the schematic at band 4 unless a band is named, with the filter held at the given control voltage when the detector starts.

| Variant | Corner | Offset at -0.12, 0, +0.12 V |
|---|---|---|
| Five 40-fin RVT gates, SLVT switches (band 1) | tt | -5.3, +0.2, +5.8 ps |
| Five 40-fin RVT gates, SLVT switches | tt | -3.7, +0.2, +4.2 ps |
| Five 40-fin RVT gates, SLVT switches | ss | -7.7, +0.3, +8.3 ps |
| Five 40-fin RVT gates, SLVT switches | ff | -1.9, +0.2, +2.2 ps |
| Five 40-fin RVT gates, LVT switches | ss | -5.7, +0.3, +6.3 ps |
| Ten 40-fin RVT gates, LVT switches | ss | -5.0, +0.3, +5.6 ps |
| Ten 80-fin RVT gates, LVT switches (pfdcp) | ss | -6.0, +0.3, +6.5 ps |

The chopped pump gave +166 ps at +0.12 V at band 1 in the same testbench, so dropping the chop removes nearly all of the control-voltage dependence. The rest stayed above 5 ps at ss. Two further faults stopped the trial:
- With ten 40-fin gates the filter common mode at ss did not settle within the 320 ns run of the pfdcp bench, and at tt it took 153.8 ns instead of 84.9 ns.
- Under mismatch (20 mV / sqrt(nfin)) the pfdcp bench at tt gave seeds 1034, 1085, 1102, 1119, 1136 and 1170 offsets of +86, -175, +32, +59, -60 and -1098 ps, while seeds 1017, 1051, 1068 and 1153 stayed within 2 ps. At ss, seed 1034 gave +58 ps. These runs were stopped after 15 and 3 seeds.

## Cause
Two effects set the remaining dependence on the control voltage. At ss the source stacks carried about 98 nA while the detector was off, and the stack on the lower output gave 2.3 nA more than the other at 0.118 V, which the loop must cancel with about 3 ps. The rest comes with the pulses. At +0.12 V at tt (band 1) the tail on the higher output drew 0.433 fC over four pulses and the tail on the lower output 0.372 fC, while halving the switch fins left the offset unchanged, so it is not the channel charge of the switches. The likely cause is that a switch turns on and off at a level that follows its own output, so the steering edges move with the control voltage. This was not confirmed.

The cause of the seeds with large offsets was not found. In seed 1085 at tt each source stack carried about 6 uA averaged over two reference cycles, while the output switches took only 29 and 33 nA and the filter common mode rose by about 0.4 mV/ns, so most of the source current left the filter nodes by a path that was not identified.

## Fix
Not fixed. The committed pump keeps its chopped sources, and the pfdcp bench now prints the nominal offset at both ends of the control range (`offset_low_ps`, `offset_high_ps`), so the dependence is seen in every sign-off run. Before an unchopped pump is tried again, you should find the path of the source current in seed 1085 and check the common-mode settling at ss with the stronger stacks.
