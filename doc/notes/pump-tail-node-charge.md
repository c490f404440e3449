# Charge of the wider pump tail node

## What failed
The pump tails that carry the second pump's 100 uA (three 60-fin gates behind 16-fin switches, see the note on one pump cell for both pump currents) make the first pump's tail node about four times as large. With the dump holders as recorded, two things went wrong.

- The holders' own mismatch reached the static phase offset. Over the 30 seeds of the pfdcp bench at ss, the filter's devices alone gave a sigma of 2.08 ps, against 0.34 ps in the recorded design (scratch runs of the bench's seed loop with the mismatch drawn on one block at a time, tails of 12-fin switches).
- The offset's dependence on the control voltage grew. With the holder's pair widened to 16 fins a side, which brought the mismatch back (13.6 ps at ss, pfdcp bench through `signoff sim`), the nominal offset at -0.12 and +0.12 V was -72.6 and +73.5 ps at ss, against -52.3 and +52.3 ps for the recorded design in the same runs. With the chop toggle held still, so that the chopped sources take no part, the tail alone gave -33.9 and +34.6 ps, against -14.8 and +15.5 ps recorded (scratch runs of the bench's offset runs, band 4).

## Cause
Between pulses each tail sinks its current through the dump switch from a dump node that the holder keeps above its output, by about 120 mV at ss, because the holder supplies the tail current by unbalancing its pair 15 to 1. The dump switch, whose gate is at `vdd`, then runs saturated, and the tail node sits at `vdd` less the switch's gate drop, whatever the output voltage. When the pulse connects the node to its output, the node's charge moves to the output by the difference of the two levels. That difference follows the output, so the two tails' charges differ by the tail node capacitance times the control voltage, which the loop must cancel with a phase offset. Where the dump node is instead held at the output's level, the dump switch is not saturated and the node follows the dump node, so the difference no longer follows the control voltage, but the holder's random offset then moves charge in full.

## Fix
The holder's dump-side input (`N8`, `N13`) has eight times the fins of its output-side input (`N7`, `N12`, now 32 fins), close to the 15 to 1 ratio of their currents, so the dump node sits only 17 to 34 mV above the output (ff, tt and ss, scratch pump-current runs at band 4) and the idle switch is not saturated. The wider inputs keep the holder's random offset small. The holder's tail (`N9`, `N14`) has 44 fins, because `vbn_cp1` now biases pump tails at a tenth of their former density, and keeps drawing about two pump tail currents. The mirror (`N10`, `N15` at 16 fins, `N11`, `N16` at 128) is not widened further, because a wider mirror slowed the holder and raised the dependence on the control voltage again.

Every attempt, with its tails, switches and holder (inputs, mirror), is in the table below. Offsets are |mean| + 3 sigma over the bench's 30 seeds at band 4, and the control voltage columns give the nominal offset at -0.12 and +0.12 V at ss, with the chopped sources and with the chop toggle held still. Except where a row names `signoff sim`, the figures are scratch runs of the pfdcp bench's seed loop and offset runs on the exported leaves with the sizes of the row, and each run of 30 seeds took about 300 s of one core.

| Attempt | Tails, switches | Holder inputs, mirror | tt | ss | ff | At -0.12 / +0.12 V | Chop held |
|---|---|---|---|---|---|---|---|
| Recorded design | 6 x 12, 4 | 4 / 4, 4 / 32 | 17.2 | 16.3 | 18.9 | -52.3 / +52.3 | -14.8 / +15.5 |
| 1 | 3 x 60, 12 | 4 / 4, 4 / 32 | | 15.5 | | | |
| 2 | 3 x 60, 12 | 16 / 16, 16 / 128 | 15.9 | 14.3 | 15.4 | | |
| 3 | 4 x 80, 12 | 16 / 16, 16 / 128 | | 16.3 | | | |
| 4 | 3 x 60, 20 | 16 / 16, 16 / 128 | | 14.0 | | | |
| 5 | 3 x 60, 12, holder tail 22 fins | 16 / 16, 16 / 128 | | 14.4 | | | |
| 6 (`signoff sim`) | 3 x 60, 16 | 16 / 16, 16 / 128 | | 13.6 | | -72.6 / +73.5 | -33.9 / +34.6 |
| 7 | 3 x 60, 12 | 16 / 16, 16 / 128 | | | | | -32.1 / +33.0 |
| 8 | 3 x 60, 24 | 16 / 16, 16 / 128 | | | | | -38.8 / +39.1 |
| 9 | 2 x 40, 16 | 16 / 16, 16 / 128 | | | | | -27.8 / +28.4 |
| 9a | 30, 60, 60, 60 in series, 16 | 16 / 16, 16 / 128 | | | | | -50.8 / +55.1 at 1.78 uA |
| 10 | 3 x 60, 16 | 8 / 120, 16 / 128 | | 21.1 | | -46.8 / +48.0 | |
| 11 | 3 x 60, 16 | 8 / 240, 16 / 128 | | 22.2 | | -43.2 / +44.1 | |
| 12 | 3 x 60, 16 | 16 / 64, 16 / 128 | 19.6 | 15.9 | | -57.9 / +59.5 | -19.7 / +20.6 |
| 13 | 3 x 60, 16 | 32 / 128, 32 / 256 | | | | | -30.4 / +35.8 |
| 14 | 3 x 60, 16 | 16 / 128, 16 / 128 | 20.1 | 17.4 | 17.6 | -51.5 / +53.0 | -13.2 / +14.0 |
| 15, kept | 3 x 60, 16 | 32 / 256, 16 / 128 | 18.1 | 16.1 | 15.7 | -51.5 / +52.8 | -13.3 / +14.0 |

The recorded row's seed figures are the clean-clone sign-off run of commit c731691, and its control-voltage figures are scratch runs of the same offset runs on the recorded design. In attempt 9a `Ndcp1` was not set again for the four-gate tail, so Icp1 fell to 1.78 uA, and at the 2.95 uA of the others its offsets would be about -31 and +33 ps. In attempt 1 the seed loop was also run with the mismatch drawn on one block at a time at ss: the first pump alone gave a sigma of 3.58 ps (its tails 2.86 ps, its switches 2.59 ps, its sources 0.61 ps), the filter 2.08 ps (all from the holders), the detector 1.46 ps, and the generator, second pump and start-up circuit 0.03 ps. The recorded design gave 3.94, 0.34, 1.53 and 0.04 ps in the same runs.

Attempt 15 trades some of attempt 6's margin on the seeds for a dependence on the control voltage no larger than the recorded design's. Its `signoff sim` figures at tt, ss and ff are in the note on one pump cell for both pump currents.
