# Start-up detector drew the unit current

## What failed
The oscillator bench, started from the supply ramp with every node discharged, found the start-up cell still drawing most of the unit current after the bias had settled. The row allows 1 % of Iu.

| Corner | Iu (uA) | Start-up supply (nA) | Kick (nA) | Share of Iu (%) |
|---|---|---|---|---|
| tt | 5.340 | 4438 | 2.1 | 83.2 |
| ss | 4.232 | 3597 | 20.5 | 85.5 |
| ff | 6.905 | 6999 | 0.28 | 101.4 |

These are schematic figures from `signoff sim` runs of the vco bench on commit ea25920 at tt and fb5e576 at ss and ff, whose circuits are the same. The bias itself settled to 1 % in 4.79, 5.89 and 4.12 ns.

## Cause
The detector was a ratioed inverter on `sense`. Its pull-up (regular-Vt PMOS, one fin) had its gate on `sense`, which sits at only 0.22 to 0.25 V in operation, so it kept 0.45 to 0.48 V of gate drive and sourced a few microamperes into the 4-fin pull-down that held `det` at 25 to 29 mV. The note beside it, under 1 uA once `sense` is up, did not hold. No sizing of an inverter whose input only reaches 0.25 V brings its through current down to 1 % of Iu (53 nA at tt). The kick device was also super-low-Vt, and it leaked 20 nA, 0.5 % of Iu, out of the PMOS gate line at ss.

## Fix
The start-up cell is one regular-Vt PMOS switch, one fin at 40 nm, from the PMOS gate line `kick` to ground, with its gate on `sense` and its body on the supply. In the zero-current state `sense` is near 0 V and `kick` near the supply, so the switch is on and pulls `kick` down until Npb conducts. In operation `kick` sits 0.10 to 0.15 V below `sense`, so the switch is reverse biased. A device sweep at the corners gave 19 pA through it at ss with 0.12 V on `kick` and 0.22 V on `sense`, and 0.68 uA at 0.3 V on `kick` with `sense` at 0 V.

The vco bench on commit db625d3 then read 1.3e-6 % of Iu at tt, 4.9e-4 % at ss and 2.4e-5 % at ff (0.07, 21 and 1.7 pA through the kick probe, so the tt figure lies below the simulator's 1 pA current tolerance and is only a bound), and the bias settled to 1 % in 4.77, 5.55 and 4.12 ns.

The bench's cold start does not exercise the start-up cell, because `kick` starts at 0 V and Npb conducts from the first step. The zero-current state was therefore checked in scratch runs of the bias generator and start-up cell alone, outside CI. The supply was constant, and a 2-fin PMOS held `kick` at the supply in the operating point and until 1 ns, then let it go.

| Start-up cell | tt | ss | ff |
|---|---|---|---|
| none | not run | not run | held state `sense` 13 mV, bias started by leakage alone after 187 ns |
| old detector | running within 0.5 ns | running within 0.5 ns | running within 0.5 ns |
| PMOS switch | running within 1 ns | running within 1 ns | running within 1 ns |

The switch also restarted the bias within 1 ns at ss and ff with a 24-fin hold device, which held `sense` at 56 and 17 mV. Without the leak of the old kick device, Iu at ss fell from 4.232 to 4.224 uA, the ss band table moved up by about 0.1 % and the swing variation at ss went from 4.95 to 5.04 %.
