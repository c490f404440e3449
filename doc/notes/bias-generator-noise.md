# Bias generator noise per microampere

## What failed
The model bench at ss on the committed design (`signoff sim signoff/quasip.toml model --corner ss`, schematic-fed model estimate) put 4.71 ps of random jitter on the current that the bias generator moves between the two mirror diodes (`rj_bias_ps`) and 25.66 ps on the current it drives into both alike (`rj_bias_cm_ps`), the largest source of the 28.48 ps in all. At the ring's scale today the differential part needs 3.2 ps or less so that the generator meets its 1.2 ps share once the ring is scaled up about ten times.

A breakdown of the bias generator's `.noise` by device, on the jitter bench's own deck without the second pump at band 7 and +0.0446 V of control, gives these shares of each current at 1 MHz (scratch run of the schematic at ss):

| Device | Role | Differential (%) | Common mode (%) |
|---|---|---|---|
| `Nsd` | reference diode, Iu on 3 fins | 28.8 | 63.2 |
| `Rref` | reference resistor | 6.8 | 14.8 |
| `Nua`, `Npa` | reference loop | 4.2 | 9.2 |
| `Ndf`, `Nds` | NMOS mirror diodes | 29.3 | 3.7 |
| `Npmf`, `Npms`, `Npof`, `Npos` | PMOS mirrors into the diodes | 23.3 | 2.9 |
| `Npdf`, `Npds` | PMOS diodes | 2.9 | 2.7 |
| `Nsf`, `Nss` | steering pair | 3.2 | 0.0 |
| `Nbase` and the slices | band current | 1.5 | 3.3 |

The densities were 1.63e-23 A²/Hz (differential) and 1.30e-22 A²/Hz (common mode, into each diode).

## Cause
The band current is a mirror of the reference branch, whose diode `Nsd` carries Iu (4.2 µA at ss) on 3 fins in weak inversion. Band 7 takes 38 fins from it, so the reference's noise reaches Ib 12.7 times larger in current. It reaches both diodes alike, and, because the slow diode also carries the fixed 0.5 Ib, it reaches the current moved between them too.

The mirror chain itself has no headroom to trade. Each diode current passes a PMOS diode, a PMOS mirror and an NMOS diode, and the PMOS mirror's drain sits at the NMOS diode's gate. Lower noise per microampere needs more overdrive in both, but their overdrives add up to about vdd less the NMOS threshold. At ss the PMOS devices run at gm/I of 5.3 to 5.9 /V and the NMOS diodes at 8.6 to 11.7 /V, close to the best split. With the NMOS diodes, ring tails and replica tails as two 40 nm gates in series (same fins), `vbn_fast` rose from 0.281 to 0.341 V and `vbn_slow` from 0.341 to 0.417 V, and the PMOS mirrors lost 4 and 8 % of their current as they left saturation (scratch operating point at ss). The steering pair works in triode, with its drains 50 mV above its source, but gives only 3 % of the differential noise.

## Fix
The reference branch carries 4 Iu: Rref is 15.75 kohm instead of 63 kohm, `Npa` has 4 fins, `Npb` 16, `Nsd` 12 and `Nua` 12. The sense line still runs at Iu/3 a fin, so every mirror on it keeps its fins and current, `Npvb` still gives the dividers Iu, and the band mirror's ratio falls from 12.7 to 3.2. The branch costs 23 µA more at ss.

| Figure | Committed | New stage alone | New stage, reference at 4 Iu |
|---|---|---|---|
| Differential density at 1 MHz (A²/Hz, band 7, +0.01 V) | | 1.22e-23 | 1.00e-23 |
| Common-mode density at 1 MHz (A²/Hz, band 7, +0.01 V) | | 1.30e-22 | 4.51e-23 |
| `rj_bias_ps` | 4.71 | 4.16 | 3.69 |
| `rj_bias_cm_ps` | 25.66 | 26.55 | 15.86 |
| `rj_pump2_ps` | 1.54 | 1.63 | 1.63 |
| `dfdi_common_hz_per_a` (Hz/A) | 1.43e14 | 1.55e14 | 1.56e14 |
| `icp1_n18_ua`, `icp2_n18_ua` | 4.30, 10.38 | | 4.29, 10.37 |
| `icp1_n10_ua`, `icp2_n10_ua` | 2.39, 5.86 | | 2.27, 5.57 |
| `bandwidth_n18`, `bandwidth_n10` (MHz) | 7.76, 8.22 | 8.63, 7.06 | 8.63, 7.05 |
| Ring and bias generator current at 4.5 GHz (µA) | 699 | 755 | 778 |

The densities come from the scratch breakdown runs (runs ha and ha-ref), and the other figures from the model bench at ss: the committed column on the circuits of commit 539529b, the middle one on the stage of the note Ring stage noise per microampere with the committed bias generator (scratch), and the last on the design that note keeps. The pump bias devices and the steering pair are unchanged, so K against Vd is the same. The pump currents at N = 10 moved because the band that the search keeps at 2.5 GHz moved with the ring's bands. `rj_bias_ps` fell more than the density, because the 4.5 GHz point moved from +0.045 to +0.008 V, where the pair is nearly balanced. At today's scale it is 3.69 ps, which gives 1.17 ps with ten times the current.

The common-mode term is still the largest source. `Nsd` still gives 46 % of it at 1 MHz, Rref 11 % and `Nua` 4 %, and each further halving of the mirror ratio costs twice the branch current again. It falls only as the square root of the current, to 5.1 ps at 9.5 times the current. A swing reference taken from a mirror of the same sense line would make the swing follow the reference's noise, so that the frequency, which goes as Ib over the swing, would not, but the bench's common-mode df/dI is measured against a fixed swing reference and would not show it. That change is not made here.

## Attempts
| Run | Change | Result |
|---|---|---|
| ha-ref | reference branch at 4 Iu | kept, figures above |
| chain-2 | `Npmf`, `Npms` 8 fins, `Npof`, `Npos` 4, `Ndf`, `Nds` 16, ring tails unchanged, and `Np2f`, `Np2s` 6 fins so that Icp2 doubles with the diode current and the proportional path keeps its gain | failed: `rj_bias_ps` 4.29, `rj_bias_cm_ps` 13.73, `rj_pump2_ps` 1.06, `icp2_n18_ua` 19.06, df/dI 4.20e13 against 8.29e13 Hz/A, bandwidth 8.02 and 6.77 MHz |
| stacked | `Ndf`, `Nds`, `Ndcons`, the ring's tails and the replica's tails as two 40 nm gates in series | failed at the operating point: the PMOS mirrors leave saturation (see Cause) |

In chain-2 (model bench at ss, schematic) the diode lines came out 5 to 6 mV lower than with the 1:1 chain, so the tails lost a few percent of current, band 7 slowed from 4.476 to 4.188 GHz at zero control, and 4.5 GHz moved to +0.1075 V, near the end of the control range. At +0.01 V the breakdown showed the gain (2.33e-23 A²/Hz on twice the diode current, 2.4 dB less than 1.00e-23 on one), but at +0.1075 V the pair is far from balance, the reference's common-mode noise turns into a difference between the diodes (`Nsd` 28.5 % of it), and the density is 4.39e-23 A²/Hz. It also drew 875 µA at zero control against 778 µA and raised the pushing at ss from 0.73 to 1.28 %/%, so it is not kept.
