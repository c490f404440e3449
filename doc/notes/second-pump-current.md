# One pump cell for both pump currents

## What failed
Once the ring and its generator are scaled by M = 10 (see the note on the ring and bias generator scaled for jitter), the second pump must move ten times its current, 104 uA at ss and 175 uA at ff in band 7, while the first pump keeps its 4.3 uA at ss. The recorded cell could not serve both.

- Its common-mode sources reach their outputs through 2-fin chop switches below a 4-fin top device, which keep the chopped node small for the first pump. In a DC sweep at ss (scratch, one source path into 0.28 V, the fast diode's level), that path gives at most 22 uA with its gate at 0 V, and 75 uA with an 8-fin top device and 8-fin switches. 100 uA needs 16-fin switches and a 40-fin top device, about eight times the chopped node. The chopped-source offset at a control voltage of 0.12 V, already 52 ps at ss (pfdcp bench's offset runs on the recorded design, band 4), grows with that node.
- Repeating the recorded cell ten times for the second pump would add 270 devices to the 484 of a loop run.

A first attempt kept the chopped sources and added a pair of sources from `vdd` into the dump nodes on the same gate `vbp`. In the second pump the dump nodes are the diodes, so these sources carry its current. In the first pump they must stay well below its tail current, which the holders in the filter can absorb. They do not. A 2 x 80-fin RVT source gives 0.75 uA at ss at the gate where the chopped sources carry their settled 50 nA (DC sweep), but the first pump's gate settles slowly: it was 0.42 V 8 ns after power-up and 0.44 V after 800 ns (pfdcp settling run at ss), and there the source gives about 10 uA against a 3 uA tail. Both dump nodes then sat at 0.654 V, near the supply (scratch pump-current run at ss, band 7).

## Cause
The two pumps ask for source currents 2000 times apart. The first pump's sources carry only the average of its pulses, about 50 nA, and must be chopped through a small node. The second pump's sources carry its whole tail current into diodes at 0.25 to 0.37 V, with 0.3 to 0.4 V of headroom at ss. No one source serves both, and a shared gate cannot tell them apart, because the two gates lie only about 0.2 V apart.

## Fix
The cell carries both kinds of source and a mode select. The second pump's instance ties both chop inputs high, a state that the detector's chop toggle never holds. Then every chop switch is off, so the chopped sources are cut off, and `Nsel1` and `Nsel2` pass `vbp` to the gate `gd` of two dump sources (two 80-fin RVT gates each), which feed the dump nodes, that is, the opposite diodes. In the first pump `chop` and `chopb` are complementary, `Nsel3` or `Nsel4` holds `gd` at `vdd`, and the dump sources leak only into the held dump nodes. The port list of the cell is unchanged.

The tails carry both currents. Each is three 60-fin gates in series (180 fins of area for the first pump's up and dn match, a density at which the second pump's stack needs about 0.2 V) behind 16-fin switches, which drop 65 mV at 104 uA at ss. The second pump's source bias in the generator is a quarter-size replica of its tail stack (`Nq1` to `Nq3`, 15 fins) and of one dump source (`Nqd`, `Nqd2`, 20 fins). The replica of the chopped source path and its switch (`Nqd3` to `Nqd5`, `Nqs`) and the lower half of the old tail copy (`Nq4` to `Nq6`) are gone. `Ndcp1` has 134 fins and `Ndcp2` 69, set so that Icp1 and ten times Icp2 match the recorded design at ss.

| Figure | Corner | Recorded design | This design |
|---|---|---|---|
| Icp1, band 0, 4, 7 | tt | 2.37, 3.47, 5.28 uA | 2.29, 3.35, 5.11 uA |
| Icp1 | ss | 2.05, 2.93, 4.30 uA | 2.07, 2.95, 4.32 uA |
| Icp1 | ff | 2.96, 4.36, 6.72 uA | 2.83, 4.17, 6.42 uA |
| Icp2 | tt | 5.94, 8.71, 13.25 uA | 60.7, 88.9, 134.6 uA |
| Icp2 | ss | 5.02, 7.18, 10.38 uA | 50.8, 72.4, 104.3 uA |
| Icp2 | ff | 7.46, 11.04, 17.15 uA | 76.6, 113.3, 175.2 uA |
| Second pump's stack top (`ta`), band 7, control -0.12 V | ss | | 0.204 V, 0.265 V on the fast diode |
| Second pump's stack top | ff | | 0.189 V, 0.235 V on the fast diode |
| Idle current into the fast and the slow diode, band 7, -0.12 V | ss | | +0.9 and -4.5 uA |

The currents are scratch pump-current runs of the pfdcp bench's deck on the exported leaves of both designs. Icp1 is within 1 % of the recorded design at ss and 3 to 4 % low at tt and ff, because the ratio of the single-device `Ndcp1` to the three-gate stack moves over the corners. Icp2 is 1 to 3 % above ten times its recorded value. The idle imbalance of the second pump, about 2 % of its current, is a common-mode and a differential current into the diodes, which the loop's integral path removes as it did before.

The detector now drives 16-fin switches in each pump instead of 4-fin ones. Its `up` and `dn` edges slowed from 8.3 to 12 ps (20 to 80 %, ss, seed 1017 of the pfdcp bench, scratch runs of both designs), and its pulses grew by 1.1 ps.

The tail node of the first pump is now about four times as large, which raised its share of the static phase error. That is taken up in the note on the charge of the wider pump tail node, whose last attempt is the design kept. The pfdcp bench through `signoff sim` on it gives these figures (schematic, band 4, 30 seeds). The recorded figures are the clean-clone sign-off run of commit c731691, except the offsets at -0.12 and +0.12 V at ss, which are scratch runs of the same offset runs on the recorded design.

| Figure | tt | ss | ff | Recorded tt, ss, ff |
|---|---|---|---|---|
| `offset_ps` | 18.76 ps | 16.12 ps | 17.44 ps | 17.2, 16.3, 18.9 ps |
| Mean, sigma | -0.49, 6.09 ps | -0.16, 5.32 ps | -0.08, 5.79 ps | |
| Nominal offset | +0.29 ps | +0.33 ps | +0.24 ps | |
| Nominal offset at -0.12 and +0.12 V | -23.9, +23.9 ps | -51.5, +52.8 ps | -16.5, +16.3 ps | ss: -52.3, +52.3 ps |
| `icp1_ua`, `icp2_ua` | 3.35, 88.9 | 2.94, 72.4 | 4.16, 113.3 | |
| Common mode settled after power-up | 233.8 ns | 666.3 ns | 76.2 ns | 234, 666, 76 ns |
| Run time, one core | 580 s | 454 s | 557 s | |

The common-mode loop is unchanged, and so is its settling, within the sequencer's wait of 1024 ns at every corner.

The pump block testbench (`cp_block`, schematic, scratch runs of the committed bench) gives the first pump's currents at -0.17, -0.12, 0, +0.12 and +0.17 V. The recorded design ran through the same bench, with its second pump's chop inputs tied as it needs.

| Figure | tt | ss | ff | Recorded tt, ss |
|---|---|---|---|---|
| Band 1 current change | 1.37 % | 2.58 % | 1.09 % | 1.51, 2.73 % |
| Band 1 up and dn mismatch | 1.33 % | 1.24 % | 1.42 % | 0.53, 0.50 % |
| Band 1 worst offset (at 0.17 V) | 48.8 ps | 112.9 ps | 35.2 ps | 52.8, 103.1 ps |
| Band 5 current change | 3.00 % | 2.94 % | 1.58 % | 3.37, 2.96 % |
| Band 5 up and dn mismatch | 1.18 % | 1.07 % | 1.21 % | 0.48, 0.42 % |
| Band 5 worst offset | 31.7 ps | 68.6 ps | 22.7 ps | 34.6, 67.8 ps |
| Run time, one core | 130 s | 110 s | 167 s | 140, 108 s |

The currents hold within 3 % of their value at zero over the control range and 50 mV beyond it. The up and dn currents now differ by up to 1.4 % at the ends, against 0.5 % before, because the three-gate tails have half the channel length of the six-gate ones and follow their output voltage more.
