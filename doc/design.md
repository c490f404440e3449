# Quasip design guide

## Loop and oscillator

Quasip is the core clock PLL of a many-core accelerator on the ASAP7 predictive PDK. It multiplies a 250 MHz reference by N = 10, 12, 14, 16 or 18 to give 2.5 to 4.5 GHz at 0.7 V. The loop is self-biased in the manner of Maneatis: a second, identical charge pump injects into the bias generator's mirror diodes, so the filter resistor is the steering pair's 1/gm and the bandwidth follows the reference. The oscillator is a four-stage differential delay-interpolation ring whose fast and slow paths share one symmetric load, so the swing stays fixed while the control voltage steers current between them. A 3-bit band code scales the band current through seven thermometer slices, and load slices on two gate lines follow the band.

The band current and the replica's swing come from one unit current, Iu = (vdd - vlowref) / Rref (about 213 uA at tt and 25 C), so the stage delay goes as Rref C / k for band code k. The ring, its bias generator and the second pump are sized for jitter: every ring-facing device has ten times the fins of the stage as first drawn and Rref is a tenth, so the ring and bias draw about 6 to 13 mA over the bands, while the first pump's bias mirrors keep their fins so that Icp1, and with it the loop's damping and bandwidth, stays where the model put it (`doc/notes/ring-scaling.md`). The two bias lines that carry only DC in lock, the loads' gate line `vbp` and the constant-delay buffers' tail line `vbn_cons`, reach the ring through RC filters (5 Mohm and 10 pF, 2 Mohm and 10 pF) that switches bypass, and copies of the servo amplifier and buffer bias boost, while the logic's `bias_preset` is high, in every state but LOCKED, so that the lines settle quickly while the band is searched and the loop acquires (`doc/notes/bias-line-filters.md`). The steering lines, which carry the control, are not filtered. The first pump is pulsed: each tail reaches the filter only while `up` or `dn` is high and goes to a dump node held at that output's voltage between pulses, and the two common-mode sources are chopped every reference cycle. The second pump is the same cell with both chop inputs tied high, which turns its chopped sources off and its dump sources on; it dumps into the opposite diode, so its tails stay on. The pump ratios come from the phase-domain model in `model/`.

The steering pair's shares are turned around through PMOS diodes with three times the fins first drawn, so the pair stays saturated at ss and its slope dK/dVd at the lock points stays between 3.5 and 6.8 /V over the corners (`doc/notes/steering-pair-triode-at-ss.md`). The filter capacitors are 17.6 pF a side, and the second pump's current was set with the loop model so that the bandwidth and peaking rows hold at every corner (`doc/model.md`, Damping over the corners).

## Control logic

The control logic in `rtl/` runs on the 250 MHz reference and takes the loop from reset to lock: it waits for the bias and the pumps' common mode, searches the band, watches lock and reads the duty-cycle sensor after each lock. Its registers and start-up sequence are in the datasheet (`doc/datasheet.md`), and its blocks, band search, lock rule and bench cases in `doc/control-logic.md`.

## Duty-cycle sensor

The duty-cycle sensor `dcm` sits on `clkp` at the output buffer and compares the mean of `clkp` with a 7-bit DAC. Three RC sections (80 kohm and 5 fF each) take `clkp` to the clock side, which settles at the duty cycle times vdd with about 0.5 mV of ripple peak to peak (0.1 LSB) at 4.5 GHz at tt. An R-2R ladder (40 and 80 kohm), whose legs inverters switch between the rails from `code[6:0]`, gives code/128 times vdd on the DAC side. Both sides are referred to the same supply, so the reading does not move with vdd. A strobed latch comparator decides on each rising edge of `sample`, and a NAND latch holds `result` until the next. `result` is 1 when the duty cycle of `clkp` is above code/128.

With `swap` high, four transmission gates exchange the clock side and the DAC side at the comparator's inputs, and the output takes the latch's other side, so both readings measure `clkp` while the comparator's offset enters them with opposite signs. The logic runs the successive approximation once with `swap` high and once low and gives DUTY = r_high + r_low and DUTY_OFFSET = r_high - r_low in half-LSB units. A resistor of 255 times the clock side's resistance lifts it towards vdd, and one of 255 times the ladder's lowers the DAC side towards vss, which puts the two sides half an LSB apart, so each reading is rounded rather than truncated.

| Port | Direction | Use |
|---|---|---|
| `clkp` | in | Clock whose duty cycle is read |
| `swap` | in | Exchanges the clock side and the DAC side |
| `code6` to `code0` | in | DAC code, MSB first |
| `sample` | in | Comparator strobe, decides on its rising edge, resets while low |
| `result` | out | 1 where the duty cycle is above code/128, held from the decision to the next rising edge of `sample` |

The bench applies each code eight clock periods (1.78 ns) before `sample` rises and holds `sample` high for three (0.67 ns). The figures hold for that timing only: the comparator's kickback leaves a residue on the clock side, which recovers far more slowly than the ladder, so a different strobe width moves both readings alike, by up to about one LSB in development runs at ff (`doc/notes/dcm-kickback-residue.md`). The clock side's slowest time constant is 2.9 ns at ss, so it settles to 0.1 LSB within about 20 ns of the buffer's start and a reading after lock finds it settled. While `sample` is low the comparator draws nothing, and with every code bit low the ladder draws nothing, so the idle sensor in the loop draws only leakage. It adds 64 transistors to the loop deck's 503, all of them static while it is idle, and only resistors hang on `clkp`. The sensor reads the mean of the voltage of `clkp`, which equals the duty cycle at vdd/2 only where the rising and falling edges have the same shape, and the bench keeps that difference inside its figure because it compares with the duty cycle measured on `clkp` at vdd/2.

The `dcm` bench drives outbuf's inputs behind 1 kohm with 30 ps edges at 4.5 GHz and duty cycles of 40, 50 and 60 %, with `clkp` on its 40 fF spine load and the buffer's tail biased from a diode that a resistor feeds, in place of the bias generator, to keep the runs short. It gives every device of outbuf and dcm a threshold offset of 20 mV / sqrt(nfin) times a Gaussian draw for each of three fixed seeds. Each case is one run, in which the control script pauses at every decision, reads `result` and sets the next code as the logic's successive approximation does, and the bench then replays the decisions from the run's table and stops if a code departs from them. `error_pct` is the largest difference of the corrected reading, (r_high + r_low) / 2 in LSB of 1/128, from the duty cycle of `clkp` at vdd/2 over the decisions.

The figures below come from `signoff sim` runs of the dcm bench on commit d5a5a3a, schematic. The per-case readings are in each run's log. At ff four of the nine cases collapsed their time step at the comparator's decision and ran again at 3.75 ps, which took the bench over its budget of 240 CPU-seconds there (`doc/notes/dcm-bench-breakpoints.md`).

| Corner | error_pct (at most 2) | Largest offset, LSB | Largest power during readings, uW | CPU-seconds |
|---|---|---|---|---|
| tt | 0.656 | 6.0 | 7.2 | 232 |
| ss | 0.686 | 7.5 | 7.4 | 184 |
| ff | 0.993 | 6.0 | 9.6 | 354 |

## How the loop is run

The loop bench first measures the loop's parameters at its own corner: the band that the control logic's search keeps for the target (the logic runs in Icarus on the ring's measured frequencies at zero control), the control voltage that gives the target, Kv at that point (and at both ends of the control range where the target lies outside its middle half), both pump currents, the frequency step of the second pump, the filter capacitance, and, from the pump bench's blocks at that control voltage, the pumps' static offset and the current that the second pump moves between the diodes at that offset beyond its idle current. In lock the pumps' pulses are as wide as that offset, and the second pump's pulses raise the frequency by df/dI times that current, so the lock point sits that much below the target. The model's parameter file carries the offset and the phase at which the model's second pump moves the same current (`doc/notes/loop-second-pump-balance.md`).

The bench then runs the pump bench's blocks in lock and starts the filter at the common mode that they settle to. That run pauses every 80 ns from 400 ns and stops once its last two samples agree within 0.05 mV; otherwise it runs 800 ns and is extrapolated, because the common-mode loop takes hundreds of nanoseconds at ss (`doc/notes/loop-common-mode-in-lock.md`). The control is preset on the parabola through the three oscillator points nearest the lock point. A first probe with the detector held off gives the divider's edge and the bias lines' levels; where it misses the lock point by more than 0.1 MHz a second probe corrects the control by Newton's step, and a third on the secant is made only where the model would not settle within the run from the second probe's start but would from the lock point. The reference starts 30 ps plus the static offset ahead of a divider edge, and the model is started from the same phase and frequency. The run thus starts in the state that the sequencer leaves at the end of its search (the logic's band, the preset open, the bias filters bypassed, the detector and output buffer enabled), with the control preset near the lock point rather than at zero. The bias filter capacitors start at the levels of an operating point of the bias generator at the same band and control with its preset high, the boosted servo settles them through the bypass, and the bench refuses a run in which either filtered line starts more than 0.5 mV from its level over the last probe's second half or drifts by more than that. The step into LOCKED, when the filters come in, is not simulated at transistor level. A cold start from zero control runs on the model with the logic (`make coldstart`, `doc/results/coldstart.md`).

The run length is the fewest reference cycles after which the model's own response to that start stays within 2 ps of the offset and drifts by at most 0.4 ps over its last 20 cycles, and at most 100 cycles. The plan's 46 cycles (17 CPU-minutes) are too few at tt and ff, because the model's slow real pole leaves a tail after the 30 ps step that the window must see settle (`doc/notes/loop-run-time.md`). Where the model needs more, the run takes 100 cycles, the log says how many the model needs, and the run is judged as it stands. When an oscillator point of the bench needed a smaller time step, the probes and the run start at that step.

The loop reports `locked = 1` only if over the last 20 reference cycles of the run the feedback and reference counts are equal, the phase offsets spread by at most 4 ps and their least-squares drift is at most 1 ps. The static phase error is their mean. `step_error_pct` is the largest difference between the transistors' offsets and the model's response started from the same measured offset and frequency, as a share of that first offset. The bench also prints `cycles`, `settle_cycles` (the first cycle from which the offset stays within 2 ps of its mean over the judging window) and `run_cpu_s`, its own CPU time. If ngspice's time step collapses, which happens at random points in this circuit, the probes and the run are repeated at a smaller step.

`power_mw` is the whole supply's power over the judging window. The bench also gives each block's share of it over the same window, in µW, because its deck holds a copy of `quasip_pll` in which each block's `vdd` pin is reached from the common supply through its own 0 V source. The copy is written for every deck from the text of `spice/quasip_pll.spice` and the cells' port lists, and differs from it only by those sources, so the loop is the same circuit. ngspice's result still moves with the deck's text: with the meters in, the first probe at tt, N = 18 gave a ring frequency 87 ppm above the same probe without them (4.50392 against 4.50353 GHz at the same control, schematic; the metered probe from a `signoff sim` development run, the other the same deck run again without the meters, which gave the CI run of commit 6e85e41 to the last digit), the same order as other changes of text that change no value, and the probes then take the start to the lock point as before. Each figure is vdd times the mean current into that pin, so current that passes from one block to another counts where it leaves the supply. The second pump's sources, which feed the mirror diodes, count in `power_pump2_uw`, and the first pump's tails, which draw from the filter's dump nodes between pulses, in `power_lpf_uw`. The bench stops with an error if the blocks add up to more than 1 % above or below `power_mw`. Any other instance or element in the loop level that draws from `vdd` also stops the bench, because a small block left off the meters would move the sum by less than that.

| Figure | Block | Instance |
|---|---|---|
| `power_pfd_uw` | Detector | `xpfd` |
| `power_pump1_uw` | First pump, into the filter | `xpump1` |
| `power_pump2_uw` | Second pump, into the mirror diodes | `xpump2` |
| `power_lpf_uw` | Filter, with the two amplifiers that hold the dump nodes at the outputs | `xfilter` |
| `power_vco_uw` | Ring, bias generator and start-up | `xvco` |
| `power_div2_uw` | Divider on ring tap 0 | `xloads.xdivider` |
| `power_tspc_div_uw` | Counter | `xcounter` |
| `power_outbuf_uw` | Output buffer with the two 40 fF spine loads | `xloads.xbuffer` |
| `power_dcm_uw` | Duty-cycle sensor, held idle | `xmonitor` |

The tap dummies have only a `vss` pin. The ring stages charge their gates, so their load is part of `power_vco_uw`.

## Layout of the control logic

The flow bench takes the logic through the stock OpenROAD flow on asap7 to a layout of 29.9 um on a side, routed on M2 to M4, timed at the kit's slow (0.63 V, 100 C) and fast (0.77 V, 0 C) Liberty corners with a 5 % derate, the reference at 4 ns and the feedback clock at 1.653 ns. In its `signoff sim` run on commit 46ffec2 the extracted layout has 1.072 ns of setup slack and 0.024 ns of hold slack at the worse corner and no route violation, with 2272 cells in 294 um2 (`doc/flow.md`, with the layout in `doc/plots/flow_layout.png`).
