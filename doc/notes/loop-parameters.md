# Loop parameters from the model

## What failed
The first loop had equal pump currents and 15 pF a side, which gave a damping of 0.5, 3.3 dB of peaking and a step that did not settle in 60 reference cycles (tt, N = 18). With the new ring and pulsed pump, the model bench's first run with the pump bias as it was gave a damping of 0.72 to 0.75 at ff against 2.0 to 2.4 at ss, and 2.0 to 2.1 dB of peaking at ff.

## Cause
The bandwidth is set mostly by the proportional path (the second pump's current times the frequency step per ampere that it moves between the mirror diodes), so it barely moves over corners. The damping goes as that proportional gain over the root of Kv times the first pump's current, and Kv and the steering pair's gm spread widely: at the 4.5 GHz point Kv is 21.5 GHz/V at ff, 13.1 at tt and 2.8 at ss, where 4.5 GHz sits near the end of band 7's steering.

## Fix
The pump ratios were scaled with `python3 -m model design` on the six measured parameter sets, so that the worst damping (ff) is above 1 and every bandwidth stays near 9 MHz. The first pump's diode has 12 fins where it had 4, which sets Icp1 to about a third of its old value, and the second pump's mirror has 3 + 3 fins into a 7-fin diode. The filter stays at 15 pF a side, because only the ratio of Icp1 to C shapes the loop. The model bench's figures in the sign-off run of this design (schematic parameters, model figures):

| Corner | N | Band | Kv (GHz/V) | Icp1 (uA) | Icp2 (uA) | df/dI (Hz/A) | C (pF) | Damping | -3 dB (MHz) | Peaking (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 1 | 12.1 | 2.65 | 6.65 | 7.65e13 | 15 | 1.74 | 9.92 | 0.52 |
| tt | 18 | 5 | 13.1 | 4.26 | 10.8 | 7.72e13 | 15 | 1.61 | 8.99 | 0.60 |
| ss | 10 | 1 | 5.39 | 2.27 | 5.60 | 8.85e13 | 18 | 3.00 | 9.10 | 0.20 |
| ss | 18 | 7 | 2.82 | 4.30 | 10.5 | 7.47e13 | 18 | 3.57 | 7.82 | 0.14 |
| ff | 10 | 1 | 15.0 | 3.31 | 8.37 | 5.36e13 | 12 | 1.10 | 9.58 | 1.11 |
| ff | 18 | 4 | 21.5 | 4.70 | 11.9 | 6.97e13 | 12 | 1.07 | 10.04 | 1.17 |

Every bandwidth lies between 7.8 and 10.0 MHz, inside 6.25 to 12.5 MHz, and every peaking is at most 1.17 dB against 1.5 dB. With Kv at the ends of the control range the bandwidth goes down to 8.2 MHz at ff and the peaking stays at most 1.17 dB. The damping of 3 to 3.6 at ss leaves a slow tail after a step, which the steering pair's gm spread causes and `signoff/pending` lists.
