# Loop parameters from the model

## What failed
The first loop had equal pump currents and 15 pF a side, which gave a damping of 0.5, 3.3 dB of peaking and a step that did not settle in 60 reference cycles (tt, N = 18). With the new ring and pulsed pump, the model bench's first run with the pump bias as it was gave a damping of 0.72 to 0.75 at ff against 2.0 to 2.4 at ss, and 2.0 to 2.1 dB of peaking at ff.

## Cause
The bandwidth is set mostly by the proportional path (the second pump's current times the frequency step per ampere that it moves between the mirror diodes), so it barely moves over corners. The damping goes as that proportional gain over the root of Kv times the first pump's current, and Kv and the steering pair's gm spread widely: at the 4.5 GHz point Kv is 21.5 GHz/V at ff, 13.1 at tt and 2.8 at ss, where 4.5 GHz sits near the end of band 7's steering.

## Fix
The pump ratios were scaled with `python3 -m model design` on the six measured parameter sets, so that the worst damping (ff) is above 1 and every bandwidth stays near 9 MHz. The first pump's diode has 12 fins where it had 4, which sets Icp1 to about a third of its old value, and the second pump's mirror has 3 + 3 fins into a 7-fin diode. The filter stays at 15 pF a side, because only the ratio of Icp1 to C shapes the loop. The model bench's figures in the clean-clone sign-off run of the design after the chopped sources got their small swapped node (schematic parameters, model figures):

| Corner | N | Band | Kv (GHz/V) | Icp1 (uA) | Icp2 (uA) | df/dI (Hz/A) | C (pF) | Damping | -3 dB (MHz) | Peaking (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 1 | 12.1 | 2.65 | 6.64 | 7.69e13 | 15 | 1.75 | 9.94 | 0.52 |
| tt | 18 | 5 | 13.0 | 4.26 | 10.7 | 7.77e13 | 15 | 1.61 | 9.01 | 0.60 |
| ss | 10 | 2 | 4.73 | 2.60 | 6.39 | 6.76e13 | 18 | 2.61 | 7.87 | 0.26 |
| ss | 18 | 7 | 2.80 | 4.30 | 10.4 | 7.51e13 | 18 | 3.56 | 7.76 | 0.15 |
| ff | 10 | 1 | 15.1 | 3.31 | 8.36 | 5.41e13 | 12 | 1.11 | 9.65 | 1.10 |
| ff | 18 | 4 | 21.6 | 4.70 | 11.9 | 7.01e13 | 12 | 1.07 | 10.07 | 1.16 |

Every bandwidth lies between 7.7 and 10.1 MHz, inside 6.25 to 12.5 MHz, and every peaking is at most 1.16 dB against 1.5 dB. With Kv at the ends of the control range the bandwidth stays at least 7.7 MHz (8.3 MHz at ff) and the peaking at most 1.16 dB. The damping of 2.6 to 3.6 at ss leaves a slow tail after a step, which the steering pair's gm spread causes and `signoff/pending` lists.
