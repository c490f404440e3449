# Pushing with regulated share-mirror drains

The PMOS share mirrors (`Npmf`, `Npms`, `Npof`, `Npos`, `Npcf`, `Npcs` and the preset boost pair `Npcfx`, `Npcsx`) copy the steering pair's shares from the diodes `Npdf` and `Npds` into the NMOS mirror diodes. In the design their drains sit on the diode lines, so their drain-source voltage follows the supply while the share diodes' does not. In this study each mirror-diode line got a series NMOS between the mirror outputs' common drain and the diode, and a two-stage amplifier of kit transistors, biased from `sense`, drives its gate so that the mirror drain follows the share diodes' gate voltage. The ports of `biasgen` are unchanged, so the second pump still injects at the diodes. Nothing of this is kept in `cells/`.

Every figure below comes from the schematic with a scratch bias generator. The exported leaves of commit 4115064 (0.15 fF on every net), with `biasgen.spice` edited after `make cells`, were run by the benches of commit cdab697, whose push bench prints the branch figures from probed copies of stage 0 and the bias generator. The design's pushing figures for comparison come from the same push bench on the unedited netlist. Operating points, supply sweeps, loop gains and steps are scratch decks written from the push bench's nominal-supply deck at each corner, and the headroom over the tuning range comes from the oscillator bench's own decks.

## What was built

The three lines are regulated alike. The mirror drains (`mfast`, `mslow`, `mcons`, `mconsx`) are new nets, and each series device carries its line's current into the unchanged diode. The fast line is held at `v(pfast)`. The slow line is fed from `pslow` by 180 fins (`Npms`, `Npos`) and from `pfast` by 60 (`Npof`), so its reference is their 3:1 weighted mean, made by splitting the reference input 6:2. The cons line has 60 fins on each, so its reference is the plain mean. At balanced shares each mirror device carries current in proportion to its fins, so the weighted mean holds each device's drain error at its share of the line.

On the slow and cons lines the mirror-drain input has a quarter of the reference input's fins. The first stage then balances with the mirror drain 47, 56 and 69 mV above the reference at ff, tt and ss, which gives the series device the drain voltage it needs at ss. Without it the slow line had 35 mV across its series device at ss, band 7 (see What failed). The mirror PMOS keeps 0.18 to 0.26 V across it and stays saturated.

The preset boost pair feeds its own series device, `Nrcx`, which has eight times the fins of `Nrc` and shares its gate. Both run at the same current density, so `mconsx` stays within 0.3 mV of `mcons` at DC. The push and oscillator benches run with preset high, so the boost is regulated in every figure below.

| Device | Connection (drain gate source) | Size | Reason |
|---|---|---|---|
| `Nrf` | mfast gfast vbn_fast | nmos_slvt, 20 nm, 160 fins | Carries 0.24 to 0.39 mA with about 0.12 V across it, gate at least 182 mV below vdd at the push points |
| `Nrs` | mslow gslow vbn_slow | nmos_slvt, 20 nm, 640 fins | Largest current (0.50 mA at ss, band 7) and least headroom. The minimum length gives the most conductance |
| `Nrc` | mcons gcons cons_diode | nmos_slvt, 20 nm, 320 fins | Cons line at the slow line's current density |
| `Nrcx` | mconsx gcons consx | nmos_slvt, 20 nm, 2560 fins | Eight times `Nrc` to match the boost pair's eight times the current |
| `Nafr0`, `Nafm` | reference and mirror-drain inputs of the fast first stage | nmos_slvt, 40 nm, 4 and 4 fins | Equal inputs, so the fast drain sits at `v(pfast)` |
| `Nasr0`, `Nasr1`, `Nasm` | slow first stage, inputs on pslow, pfast, mslow | nmos_slvt, 40 nm, 6, 2 and 2 fins | 3:1 weighting as the mirror fins, mirror-drain input a quarter of the reference |
| `Nacr0`, `Nacr1`, `Nacm` | cons first stage, inputs on pfast, pslow, mcons | nmos_slvt, 40 nm, 4, 4 and 2 fins | Plain mean, same offset as the slow line |
| `Naft`, `Nast`, `Nact` | first-stage tails from sense | nmos_slvt, 40 nm, 4 fins | 5.6 to 9.2 uA, inputs in weak inversion |
| `Nafd`/`Nafl`, `Nasd`/`Nasl`, `Nacd`/`Nacl` | first-stage PMOS mirror loads | pmos_slvt, 40 nm, 4 fins each | The mirror drain drives the output side, so that with the inverting second stage and series device the loop is negative |
| `Nafp`, `Nasp`, `Nacp` | second-stage PMOS, gate on the first-stage output | pmos_slvt, 40 nm, 16, 16 and 64 fins | Same current density as the first-stage loads, so both first-stage drains sit at the same level and the first stage rejects the supply |
| `Nafn`, `Nasn`, `Nacn` | second-stage sinks from sense | nmos_slvt, 40 nm, 8, 8 and 32 fins | The cons gate carries 2880 fins of series devices, so its stage runs at four times the current to keep its output pole high |
| `Rafz`+`Cafc`, `Rasz`+`Casc`, `Racz`+`Cacc` | gate to first-stage output, in series | {rscale*3.5k} and {cscale*300f} | Miller compensation. The resistor puts the zero in the left half plane. With 100 fF and no resistor the fast loop at ss crossed -180 degrees with a loop gain of 1.4 |

The amplifiers draw 60 fins' worth of the sense diode's current density, about 84, 107 and 138 uA at ss, tt and ff. Every new net carries the usual 0.15 fF wire load.

## Pushing

The push bench measures at the band and control nearest 4.5 GHz with the supply 1 % either side. The branch figures are sensitivities (dI/I)/(dV/V) over the two steps, and the load term is the total excess less the frequency's own sensitivity. Pushing is the larger one-sided figure, and the two-step row keeps its sign.

| Figure | Design tt | Regulated tt | Design ss | Regulated ss | Design ff | Regulated ff |
|---|---|---|---|---|---|---|
| Band, vd (V) | 6, -0.0020 | 6, +0.0051 | 6, +0.0011 | 7, -0.0111 | 6, +0.0007 | 6, +0.0047 |
| kv (GHz/V) | 20.6 | 24.2 | 14.0 | 14.8 | 29.7 | 34.0 |
| pushing (%/%) | 0.127 | 0.110 | 0.346 | 0.198 | 0.079 | 0.177 |
| Two-step sensitivity | +0.106 | -0.086 | +0.340 | +0.190 | +0.065 | -0.150 |
| unit_sensitivity | 0.482 | 0.482 | 0.601 | 0.601 | 0.320 | 0.320 |
| excess_slices | -0.009 | -0.009 | -0.009 | -0.006 | -0.003 | -0.003 |
| excess_mirrors | 0.220 | 0.043 | 0.267 | 0.074 | 0.209 | 0.040 |
| excess_tails | 0.193 | 0.192 | 0.235 | 0.265 | 0.184 | 0.186 |
| excess_total | 0.405 | 0.226 | 0.493 | 0.333 | 0.390 | 0.224 |
| load_term | 0.299 | 0.311 | 0.154 | 0.143 | 0.325 | 0.373 |
| steering_vds_v | 0.188 | 0.186 | 0.156 | 0.147 | 0.208 | 0.206 |

All three corners are inside 0.2 %/%, but ss is so by 0.002 %/%. The probed copies alone moved the design's ff figure from 0.090 (plain deck) to 0.079, which is about the resolution of these figures, so the ss figure is at the limit rather than under it.

The mirror PMOS currents now track the share diodes. In supply sweeps of the operating point at each push point the mirror devices' own excess over the band current is -0.004, -0.001 and -0.002 at tt, ss and ff. What `excess_mirrors` still shows is the second pump. Its idle dump sources and tails sink and source at `vbn_fast` and `vbn_slow`, and their difference moves by 0.41 to 0.55 uA into each line over the 2 % sweep, which is 0.047, 0.075 and 0.042 of the mirror currents at tt, ss and ff. That is the whole of the remaining figure. At ss the rest of the excess is in the ring tails (0.265), which this change does not reach.

With the mirrors' excess gone the load term leaves tt and ff negative, but neither goes beyond 0.2 %/%. The variants that move part of the buffer's MOS capacitance (`Nk3`, `Nk4`) to linear capacitance were not run, because they raise ss, which is already at its limit. Over a gate swing from 0.32 V below vdd up to vdd, a 440-fin `Nk3` holds 45.9 fF at tt, 35.6 fF at ss and 62.3 fF at ff (charge over a ramp, scratch deck), so a linear capacitor on `cscale` would also move the tuning range the opposite way at ss and ff.

## Oscillator

The oscillator bench (all eight bands at vd = -0.12, 0 and +0.12 V, and the cold start) gives the figures below. The design's figures are those of the clean-clone CI run of commit cdd6fde.

| Figure | Design tt | Regulated tt | Design ss | Regulated ss | Design ff | Regulated ff |
|---|---|---|---|---|---|---|
| fmin_ghz | 1.72 | 1.405 | 1.86 | 1.279 | 1.62 | 1.410 |
| fmax_ghz | 8.71 | 9.733 | 6.69 | 7.284 | 10.93 | 12.221 |
| overlap_pct | 90.6 | 92.6 | 87.1 | 89.2 | 92.6 | 94.2 |
| swing_var_pct | 5.9 | 1.90 | 9.91 | 3.86 | 1.2 | 0.96 |
| centre_low_ghz (band 0, zero control) | 2.147 | 1.989 | 2.389 | 2.129 | 1.939 | 1.804 |
| centre_high_ghz (band 7, zero control) | 5.008 | 4.834 | 4.835 | 4.643 | 5.039 | 4.849 |
| bias_settle_ns | 7.7 | 9.33 | 10.3 | 11.01 | 5.9 | 6.51 |

| Band | tt fmin / centre / fmax (GHz) | ss fmin / centre / fmax (GHz) | ff fmin / centre / fmax (GHz) |
|---|---|---|---|
| 0 | 1.405 / 1.989 / 4.982 | 1.279 / 2.129 / 4.962 | 1.410 / 1.804 / 5.457 |
| 1 | 1.591 / 2.255 / 5.550 | 1.485 / 2.376 / 5.230 | 1.592 / 2.064 / 6.161 |
| 2 | 1.667 / 2.353 / 5.814 | 1.595 / 2.504 / 5.495 | 1.660 / 2.153 / 6.380 |
| 3 | 1.945 / 2.765 / 6.645 | 1.898 / 2.876 / 5.866 | 1.933 / 2.565 / 7.503 |
| 4 | 2.209 / 3.156 / 7.442 | 2.203 / 3.251 / 6.332 | 2.186 / 2.965 / 8.539 |
| 5 | 2.568 / 3.694 / 8.328 | 2.570 / 3.702 / 6.695 | 2.545 / 3.546 / 9.853 |
| 6 | 2.992 / 4.343 / 9.288 | 3.017 / 4.261 / 7.177 | 2.971 / 4.274 / 11.289 |
| 7 | 3.320 / 4.834 / 9.733 | 3.335 / 4.643 / 7.284 | 3.308 / 4.849 / 12.221 |

The ring draws 2 to 5 % less current at zero control, because the mirrors no longer copy more than the shares. The band centres fall by 3.5 to 4 % at band 7 and by 7 to 11 % at band 0. The tuning range of each band widens and the swing varies less over the bands. The frequency gain at the push point rises by 17, 6 and 14 % at tt, ss and ff (ss is now at band 7). The loop's bandwidth and peaking rows were not rerun with it.

## Drift

`make drift`'s bench (tt, 0.70 V, zero control, probed ring) was run on the scratch netlist, and its page was not kept. The design's figures are from `make drift` on commit 4dd4cec.

| Band | -40 C (GHz) | 25 C (GHz) | 125 C (GHz) | Drift, regulated (%) | Drift, design (%) |
|---|---|---|---|---|---|
| 0 | 1.786 | 1.989 | 2.252 | 23.4 | 30.7 |
| 4 | 2.908 | 3.157 | 3.476 | 18.0 | 22.8 |
| 7 | 4.645 | 4.834 | 5.089 | 9.2 | 11.9 |

In the design the mirrors' excess grew hot, and (Ndf + Nds) / band current rose from 1.566 to 1.655 between -40 and 125 C at band 0. With regulation the input-ratio offset grows with temperature, so the slow and cons mirrors lose current when hot and the same ratio falls from 1.487 to 1.418, which also works against the drift. The two parts were not separated.

## Amplifier headroom

The table gives each amplifier's output (the series gate) below vdd, the mirror drain above its reference, and the drain-source voltage of the series device, from the operating point at each push point. The outputs are 0.48 to 0.55 V above vss, far from the lower rail.

| Line | Gate below vdd, tt / ss / ff (mV) | Drain above reference (mV) | Series device VDS (mV) |
|---|---|---|---|
| Fast | 183 / 182 / 201 | 0.2 / 0.3 / 0.1 | 118 / 124 / 131 |
| Slow | 170 / 144 / 188 | 55.6 / 69.1 / 47.3 | 132 / 112 / 140 |
| Cons | 166 / 150 / 184 | 55.7 / 69.2 / 47.4 | 128 / 119 / 136 |

Over the oscillator bench's 24 points the slow and cons outputs stay at least 111 and 149 mV below vdd at every corner. The fast output reaches its rail at vd = +0.12 V in bands 6 and 7, where the fast share carries the whole band current and only 32 to 42 mV remain across `Nrf`. Its gate there is 11 to 21 mV below vdd and the fast drain sits 6 to 32 mV above `v(pfast)`. These points set fmax, so the fmax figures above include an unregulated fast line. Two of the 24 points at ff gave no DC operating point. With `Nrf` at 320 fins, band 6 is regulated again at ss and band 7 is left 12 mV high (operating points only).

## Stability

Each loop was cut at its amplifier's mirror-drain input, where the input is a gate, so a voltage injected there gives the loop gain exactly. The table gives the loop gain at 1 MHz, the unity-gain frequency and the phase margin. No loop crosses -180 degrees with a gain above 0.36.

| Line | tt | ss | ff |
|---|---|---|---|
| Fast | 331, 355 MHz, 82 degrees | 106, 126 MHz, 64 degrees | 1013, 1.58 GHz, 108 degrees |
| Slow | 324, 316 MHz, 65 degrees | 60, 63 MHz, 72 degrees | 985, 794 MHz, 75 degrees |
| Cons | 315, 1.41 GHz, 114 degrees | 66, 100 MHz, 126 degrees | 963, 5.0 GHz, 68 degrees |

Transients of 16 ns at each push point applied a 1 % supply step or a 20 mV step of vd (both in 50 ps at 5 ns). No loop rang, and the largest overshoot of a mirror drain past its final level was 1.8 mV (slow line, tt, supply step). After the control step the fast drain rose 28, 37 and 19 mV above `v(pfast)` at tt, ss and ff and the slow drain fell up to 22 mV below its level. The fast drain came back within 1 mV 6 to 8 ns after the step at tt and ff and was 1.7 mV off at the end of the run at ss. The held control reaches `vcp` and `vcn` through 100 ohm into the filter capacitors, so the step itself takes nanoseconds. The ring frequency reached 90 % of its step about 4.5 ns after the step at tt, against about 4 ns for the design in its own push deck.

The supply step showed a cost at high frequency. The second-stage PMOS is referred to vdd and its gate is held by the Miller capacitor, so a fast supply step first drives the series gates up. The mirror drains fell by 14 to 35 mV and recovered over 1 to 4 ns (the cons line at ss over about 10 ns). The ring frequency rose by 1.7, 1.3 and 1.4 % at tt, ss and ff in the first nanoseconds and settled at -0.06, +0.14 and -0.11 % by the end of the run. The design in its own push deck peaked at +0.24, +0.38 and +0.20 %. DC pushing falls, but a fast supply step moves the ring 3 to 7 times as far as in the design until the loops recover. Adding 1 pF from each first-stage output to vdd, so that the second stage's gate follows the supply, took the smallest phase margin to 10 degrees (slow line, ff, loop gains only), so it was dropped.

## What failed

Two single-stage versions came first. Both used a five-transistor amplifier (NMOS inputs, tail of 4 or 8 fins from `sense`) driving the series gate directly, with the mirror drain on the diode side.

| Version | tt | ss | ff | Why it fell short |
|---|---|---|---|---|
| Single stage, drains at the reference (fast 160, slow 480, cons 240 fins) | 0.069 (band 6) | 0.252 (band 7) | 0.124 (band 6) | At ss, band 7 the slow and cons lines had only 35 and 42 mV for their series devices. The amplifiers sat 94 and 106 mV below vdd, where their gain collapsed, and the slow drain stayed 12 mV above its reference. `excess_mirrors` 0.062, 0.188 and 0.050 |
| Single stage with the 4:1 input offset (slow 640, cons 320 fins) | 0.088 | 0.218 (band 7) | 0.176 | The mirror drains lagged their reference by 6 to 7 % of a supply step, because the amplifier's output is referred to vss and its load to vdd. `excess_mirrors` 0.057, 0.124 and 0.047 |

Stacked 80 nm inputs and loads did not change the single stage's lag (7.0 % against 6.8 % for the fast line at ss). In the amplifier alone, the supply step at its loads with the tail and inputs held gave nearly all of the lag, so the second stage was added, which keeps both first-stage drains referred to vdd. The single stage with the offset had no frequency overshoot after a supply step, so it rejects fast supply steps as the design does, at a cost of 0.02 %/% at ss.

## What it would take to keep

To keep the regulation the following work remains. The schematic of `biasgen` needs the devices above with their sizes and reasons. The ss figure needs margin, which must come from the tails (0.265 at ss) or from the second pump's idle sources, whose current difference should stop following the supply at the diodes. The two-stage amplifiers need a compensation that keeps their second stage still during a supply step, or the single stage must be accepted with its 0.02 %/% at ss. `Nrf` must grow so that the fast line stays regulated at vd = +0.12 V in bands 6 and 7. With kv 6 to 17 % higher, the model bench's bandwidth and peaking rows must be rerun, and `bandwidth_n18` at ff (11.80 MHz against 12.5 in the design) is the first at risk. The loop, pump, jitter and sign-off runs must then be repeated on the new cell.
