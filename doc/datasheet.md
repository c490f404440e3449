# Quasip clock PLL datasheet

Quasip is the core clock PLL of a many-core accelerator on the ASAP7 predictive PDK. It multiplies a 250 MHz reference by N = 10, 12, 14, 16 or 18, so you get 2.5 to 4.5 GHz in 500 MHz steps at a 0.7 V supply. The loop is self-biased: a second charge pump drives the bias generator's mirror diodes, so the filter's resistor is the steering pair's 1/gm, and the bandwidth and damping follow the reference rather than the process. The oscillator is a four-stage differential delay-interpolation ring whose fast and slow paths share one symmetric load, so its swing stays fixed while the control steers current between them. A 3-bit band code sets the ring current through seven thermometer slices. A small control block in SystemVerilog searches the band, watches lock and reads the output's duty cycle with a built-in sensor.

This is a pre-layout design. Every figure on this page comes from the schematic (exported leaves with 0.15 fF on every net, simulated in ngspice with the kit's BSIM-CMG models) or from the phase-domain model fed with schematic measurements, and each says which. Resistors and capacitors are ideal, because the kit has neither, and carry a 20 % spread over the corners.

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 0.665 | 0.70 | 0.735 | V |
| Junction temperature | -40 | 25 | 125 | C |
| Reference frequency | | 250 | | MHz |
| Divide ratio N | 10 | | 18 (even) | |
| Output frequency | 2.5 | | 4.5 | GHz |
| Output load, each of `clkp` and `clkn` | | 40 | | fF |
| Resistor and capacitor spread | -20 | | +20 | % |

The corners on this page are tt (0.70 V, 25 C, passives nominal), ss (0.665 V, 125 C, passives +20 %) and ff (0.735 V, -40 C, passives -20 %).

## Ports

The analog macro, `quasip_pll`:

| Port | Direction | Description |
|---|---|---|
| `ref` | in | 250 MHz reference, rail to rail |
| `enable` | in | Enables the phase detector and the output buffer (from the control logic) |
| `preset` | in | Ties both filter nodes to the common-mode reference while high (from the control logic) |
| `bias_preset` | in | Bypasses the bias generator's line filters while high (from the control logic) |
| `nsel0` to `nsel2` | in | Divide ratio, N = 2 nsel + 10 |
| `band0` to `band2` | in | Band code, 0 (slowest) to 7 |
| `clkp`, `clkn` | out | Differential rail-to-rail output clock, 40 fF spine load each |
| `fb` | out | Divided feedback clock, N times slower than the output; the control logic counts it |
| `vcp`, `vcn` | out | Filter nodes, for observation only |
| `swap`, `sample`, `code0` to `code6` | in | Duty-cycle sensor controls (from the control logic) |
| `result` | out | Duty-cycle sensor's comparator decision |
| `vdd`, `vss` | supply | 0.7 V supply and ground |

The control logic, `quasip_ctrl` (`rtl/`), runs on the reference:

| Port | Direction | Description |
|---|---|---|
| `ref_clk` | in | 250 MHz reference |
| `rst_n` | in | Asynchronous reset, active low |
| `fb` | in | Feedback clock from the macro |
| `addr[2:0]`, `wdata[7:0]`, `write` | in | Register bus, synchronous to `ref_clk` |
| `rdata[7:0]` | out | Register read data |
| `enable`, `preset`, `bias_preset`, `band[2:0]`, `nsel[2:0]` | out | To the macro |
| `swap`, `sample`, `code[6:0]` | out | To the duty-cycle sensor |
| `result` | in | From the duty-cycle sensor |

## Registers

| Register | Address | Bits |
|---|---|---|
| CTRL | 0 | 0 enable, 1 restart (reads 0), 4:2 nsel (N = 2 nsel + 10), 5 band_force, 6 auto_recal |
| BAND | 1 | 2:0 band_set (used with band_force), 5:3 band in use (read only) |
| STATUS | 2 | 0 lock, 1 searching, 2 search_fail, 5:3 state, 6 duty_ready |
| DUTY | 3 | Corrected duty reading, r_high + r_low, in half-LSB units of 1/128 |
| DUTY_OFFSET | 4 | Sensor offset, r_high - r_low, signed, in half-LSB units |

## Start-up and lock

You write N into CTRL.nsel and then set CTRL.enable. The sequencer takes the loop from reset to lock, and STATUS.state shows where it is:

1. OFF (0): the detector and output buffer are off, and both filter nodes are held at the common-mode reference.
2. WAITING (1): 256 reference cycles (1.024 µs) for the bias to start and the pumps' common mode to settle. The pfdcp bench shows that common mode settled 282, 723 and 93 ns after power-up at tt, ss and ff (schematic, the clean-clone CI run of commit cdd6fde).
3. SEARCHING (2): three binary steps and a fourth window count feedback edges over 64 reference cycles each, with the control at zero, and the band whose count is nearer 64 is kept if it lies within 64 ± 7. Otherwise STATUS.search_fail is set.
4. ACQUIRING (3): the detector and buffer are enabled. Lock is claimed when the feedback and reference counts keep their difference within one for 1024 cycles; no lock within 8192 cycles sets search_fail.
5. LOCKED (4): the bias filters come in and STATUS.lock is high. The sensor then reads the output's duty cycle once with `swap` high and once low, in about 3.8 µs, and sets STATUS.duty_ready. A move of two in the count difference is a lost lock, after which the loop acquires again (or searches again with CTRL.auto_recal).
6. FAILED (5): the detector and buffer stay off until you set CTRL.restart or clear CTRL.enable.

On the model, a cold start from zero control settles to 20 ps within 400 reference cycles at every corner and N but ss at N = 10 (468 cycles), and lock is claimed only with the phase within 0.1 ps of its final value (model with the logic in Icarus, `make coldstart` on commit 36a4409, `doc/results/coldstart.md`). The wait (1.024 µs), the four search windows of 80 reference cycles each (1.28 µs) and the 1024 cycles of the lock rule (4.1 µs) add up to about 6.4 µs from CTRL.enable to STATUS.lock, plus the loop's own settling. To read the duty cycle again, set CTRL.restart.

## Results

The figures below come from the clean-clone CI run of commit cdd6fde (`make test` through `.ci/run`). Loop figures are at N = 18 unless the row says N = 10. "Estimate" marks jitter figures from the model with device noise from `.noise` and the ring's impulse sensitivity from a transient; they are not transient jitter measurements. The margin is the distance of the worst corner from the limit, as a share of the limit.

| Parameter | Limit | tt | ss | ff | Margin | Source |
|---|---|---|---|---|---|---|
| Lowest output frequency (band 0, lowest control) | at most 2.5 GHz | 1.72 | 1.86 | 1.62 | 25 % | schematic, vco bench |
| Highest output frequency (band 7, highest control) | at least 4.5 GHz | 8.71 | 6.69 | 10.93 | 49 % | schematic, vco bench |
| Overlap of adjacent bands | at least 10 % | 90.6 | 87.1 | 92.6 | large | schematic, vco bench |
| Ring swing variation over the bands | at most 10 % | 5.9 | 9.9 | 1.2 | 0.9 % | schematic, vco bench |
| Supply pushing near 4.5 GHz | at most 0.2 %/% | 0.127 | 0.346 | 0.079 | missed at ss; fails by more at tt, 125 C | schematic, push bench (clean-clone CI run of commit 5ceff22) |
| Static phase offset, mismatch, \|mean\| + 3 sigma of 30 seeds | at most 20 ps | 18.1 | 15.5 | 16.5 | 9.6 % | schematic, pfdcp bench |
| Static phase offset without mismatch at zero control | at most 20 ps | 0.32 | 0.35 | 0.22 | 98 % | schematic, pumps bench |
| Static phase offset at the ends of the control range | at most 20 ps | 22.5 | 48.4 | 15.6 | missed at tt and ss | schematic, pumps bench |
| -3 dB bandwidth, N = 10 | 6.25 to 12.5 MHz | 6.97 | 7.39 | 9.06 | 11.5 % | model |
| -3 dB bandwidth, N = 18 | 6.25 to 12.5 MHz | 9.36 | 8.28 | 11.80 | 5.6 % | model |
| Peaking, N = 10 | at most 1.5 dB | 0.86 | 0.39 | 1.39 | 7.2 % | model |
| Peaking, N = 18 | at most 1.5 dB | 0.84 | 0.51 | 1.32 | 12 % | model |
| Damping, N = 10 and 18 | 0.95 to 1.6 (design window) | 1.29, 1.31 | 2.05, 1.76 | 0.95, 0.99 | missed at ss | model |
| Lock on transistors, N = 10 | locked | yes | | | | schematic, loop bench |
| Lock on transistors, N = 18 | locked | yes | yes | yes | | schematic, loop bench |
| Static phase error in lock | at most 20 ps | +1.50 (N = 10: +0.14) | -6.64 | +2.91 | 67 % | schematic, loop bench |
| Loop power in acquisition, bias filters bypassed | at most 20 mW | 9.62 (N = 10: 6.36) | 7.36 | 13.12 | 52 % at tt | schematic, loop bench |
| Model against transistors on a 30 ps step | at most 20 % | 7.3 (N = 10: 5.5) | 19.5 | 10.2 | 2.3 % | schematic and model, loop bench |
| Random jitter, rms, 10 kHz to 100 MHz | at most 4 ps at ss (3 ps stretch) | 2.92 | 3.02 | no figure | 24 % | estimate, model bench |
| Supply-tone jitter, peak to peak | 4 ps (stretch) | 3.13 | 9.02 | no figure | missed at ss | estimate from schematic pushing, model bench |
| Bias start-up from the supply ramp | at most 1024 ns | 7.7 | 10.3 | 5.9 | 99 % | schematic, vco bench |
| Duty-cycle monitor, largest error after zeroing (40, 50 and 60 %, three mismatch seeds) | at most 2 % | 0.66 | 0.69 | 1.09 | 46 % | schematic, dcm bench |
| Control logic, worst setup slack after routing | at least 0 ns | 1.072 ns (slow Liberty corner) | | | 1.07 ns | extracted layout of the logic, flow bench |
| Control logic, worst hold slack after routing | at least 0 ns | 0.024 ns (fast Liberty corner) | | | 0.024 ns | extracted layout of the logic, flow bench |
| Control logic, route violations | 0 | 0 | | | | extracted layout of the logic, flow bench |

The random jitter at ss is 3.02 ps (estimate, model bench, same run): the ring stages 2.46 ps, the bias generator 1.41 ps, the second pump 0.83 ps, the first pump 0.62 ps and the dividers 0.04 ps. At ff the model refuses the jitter estimate's inputs, so no jitter figure is given there.

![Tuning curves of every band at tt, ss and ff](plots/tuning.png)

![Lock at tt, N = 18, with the model beside it](plots/lock_tt_n18.png)

![Phase noise by source at ss](plots/phase_noise_ss.png)

The control logic's routed layout (extracted layout, flow bench, `signoff sim` run of commit 46ffec2) is about 30 um on a side, routed on M2 to M4 (`doc/flow.md`).

![Routed layout of the control logic](plots/flow_layout.png)

## Power by block

The loop bench meters each block's supply pin over its lock window, in acquisition with the bias filters bypassed (schematic, loop bench, clean-clone CI run of commit cdd6fde). In lock the bias generator's boost copies stop, so the oscillator's share falls a little.

| Block | tt, N = 18 (µW) | tt, N = 10 (µW) | ss, N = 18 (µW) | ff, N = 18 (µW) |
|---|---|---|---|---|
| Ring, bias generator and start-up | 9034 | 5956 | 6897 | 12337 |
| Output buffer with its 2 x 40 fF load | 244 | 146 | 217 | 283 |
| Second pump | 160 | 93 | 124 | 214 |
| Divide-by-2 on the ring | 151 | 146 | 92 | 248 |
| Filter with its dump-node amplifiers | 22 | 13 | 19 | 29 |
| Counter | 3.1 | 2.0 | 3.1 | 3.5 |
| Detector | 2.4 | 2.4 | 2.6 | 2.9 |
| Duty-cycle sensor, idle | 0.14 | 0.14 | 2.1 | 0.01 |
| First pump | 0.05 | 0.03 | 0.11 | 0.06 |
| Whole loop | 9617 | 6359 | 7358 | 13118 |

![Power by block](plots/power_by_block.png)

## Wire loads and crossings

With every net's wire load doubled to 0.30 fF (schematic, sign-off run of commit ed49daa against the clean-clone run of commit 6e85e41), the ring slows by about 1 % and most rows move by a few percent of their limit, but the pump's mismatch offset reaches 20.5 ps at tt, the loop at ss ends its planned run still drifting, and at ss the band search picks a band where the N = 10 bandwidth is 6.08 MHz (`doc/wire-loads.md`). At the crossings of the operating ranges (schematic, `make crossings` on commit 7506db6; ss cold, ff hot at low supply, and the passives against the transistors) every block works and the output range stays covered, but with fast passives on slow transistors band 0's centre rises to 3.17 GHz, and with slow passives on fast transistors band 7's centre falls to 3.76 GHz. The logic's band search, run in Icarus on each crossing's band table, then ends in `search_fail` for 2.5 GHz at N = 10 and for 4.5 GHz at N = 18 respectively, so the loop does not start there. It finds every target midway between two band centres at every crossing (`doc/crossings.md`).

## Known gaps

The items below are not met. Each stands in `signoff/pending` with its figures and reasons.

- Supply pushing misses at ss (0.346 %/% against 0.2, schematic, push bench, the clean-clone CI run of commit 5ceff22), and it also fails at 125 C with tt and ff transistors, by more at tt than at ss, after four recorded attempts (the fourth, share mirrors with regulated drains, reached 0.198 %/% at ss in scratch runs but raised the frequency gain and the fast-step sensitivity, `doc/notes/pushing-share-mirror-regulation.md`), so the supply-tone jitter at ss is 9.0 ps (estimate, model bench, same run).
- The chopped pump sources move the static phase offset with the control voltage, by up to 48.4 ps at ss at the ends of the control range (schematic, pumps bench, the clean-clone CI run of commit cdd6fde).
- The damping spreads from 0.95 to 2.05 over the corners (model fed by the schematic, model bench, the clean-clone CI run of commit cdd6fde), so the loop is overdamped and slow to settle at ss.
- A fixed band drifts by up to 30.7 % over temperature at zero control (schematic, `make drift` on commit 4dd4cec), which is what narrows the crossings. The buffer node's swing at speed, which falls hot, gives the largest term of the drift, but its split does not close in every band (`doc/results/drift.md`).
- At tt the step from band 1 to band 2 is only 1.044 (schematic, vco bench, the clean-clone CI run of commit 4115064), about 2.7 counts of the band search's window near 2.5 GHz, so the search's rule, which wants a rise of two counts, ends 2.5 GHz at N = 10 in `search_fail` for some phases of the feedback edges (4 of 20 on the recorded tt table, logic in Icarus, `doc/notes/search-rise-rule-small-step.md`). Slices with equal steps cure it but raise the peaking at ff, N = 10 to 1.73 dB (model fed by scratch schematic runs, `doc/notes/band-steps.md`), so they wait for the damping work (`doc/notes/band-steps.md`).
- At the crossings of passives against transistors, the outer bands' centres leave the band search's window.
- The bias filters' step into LOCKED is not simulated at transistor level, and no figure bounds the phase step it causes.
- At ff no jitter estimate is given.
- The duty-cycle sensor is judged at the bench's strobe timing (code set 1.78 ns before a 0.67 ns strobe), not at the SAR's own (256 ns and 4 ns), and one reading at ff moves by 2.5 LSB with the solver's time step (schematic, dcm bench, the clean-clone CI run of commit cdd6fde against that of commit 725839e).
- The loop runs at tt and ff take 76 to 100 reference cycles (schematic, loop bench, the clean-clone CI run of commit cdd6fde), because the loop's slow real pole leaves a tail after the phase step, and the run at ss ends 0.03 ps inside its drift bound.
- The routed control logic is judged by the router's own rule checks; the kit's DRC deck and LVS are not run on it.
