# Quasip

Quasip is the core clock PLL of a many-core accelerator on the ASAP7 predictive PDK. It multiplies a 250 MHz reference by N = 10, 12, 14, 16 or 18 to give 2.5 to 4.5 GHz at 0.7 V. The loop is self-biased in the manner of Maneatis, so its bandwidth follows the reference, and the oscillator is a four-stage differential delay-interpolation ring whose eight bands are set by a 3-bit code. A control block in SystemVerilog searches the band, watches lock and reads the output's duty cycle with a built-in sensor. The datasheet for users is `doc/datasheet.md`, and the design guide is `doc/design.md`.

This is a pre-layout design. Every figure comes from the schematic (exported leaves with 0.15 fF on every net, simulated in ngspice with the kit's BSIM-CMG models), from the phase-domain model fed with schematic measurements, or, for the control logic, from its routed and extracted layout, and each row says which.

```
            +-----+ up/dn  +-----+        +-----+ vcp/vcn +---------+ vbn_fast/vbn_slow +-----+ ring +--------+ clkp/clkn
 ref ------>| pfd |---+--->| cp  |------->| lpf |-------->| biasgen |------------------>| vco |--+-->| outbuf |---> spine 2 x 40 fF
            +-----+   |    +-----+        +-----+         |         |<------------+     +-----+  |   +--------+        |
               ^      +--->| cp  |--- into the mirror diodes ---->| startup   |                 |                  +-----+
               |           +-----+                        +---------+ band[2:0] --+              |                  | dcm |
               |     +----------+      +---------+                                               |                  +-----+
               +-----| tspc_div |<-----| div2    |<----------------------------------------------+
           fb        +----------+      +---------+
                      nsel[2:0]
```

## Results

The table gives every row of the specification and the project's own rows at tt (0.70 V, 25 C), ss (0.665 V, 125 C, capacitors and resistors +20 %) and ff (0.735 V, -40 C, capacitors and resistors -20 %), from the clean-clone CI run of commit cdd6fde (`make test` through `.ci/run`, SIGNOFF OPEN, every failed row on the pending list). Loop rows are at N = 18 unless the row says N = 10. The margin is the distance of the worst corner from the limit, as a share of the limit, and a negative margin is a miss.

| Row | Limit | tt | ss | ff | Margin | Source, bench |
|---|---|---|---|---|---|---|
| output_low (lowest frequency) | at most 2.5 GHz | 1.72 | 1.86 | 1.62 | 25 % | schematic, vco |
| output_high (highest frequency) | at least 4.5 GHz | 8.71 | 6.69 | 10.93 | 49 % | schematic, vco |
| band_overlap | at least 10 % | 90.6 | 87.1 | 92.6 | large | schematic, vco |
| swing_variation | at most 10 % | 5.9 | 9.91 | 1.2 | 0.9 % | schematic, vco |
| pushing (clean-clone CI run of commit 5ceff22, probed push decks) | at most 0.2 %/% | 0.127 | 0.346 | 0.079 | -73 % (missed at ss; fails by more at tt, 125 C) | schematic, push |
| static_phase_mismatch (\|mean\| + 3 sigma, 30 seeds) | at most 20 ps | 18.1 | 15.5 | 16.5 | 9.6 % | schematic, pfdcp |
| bandwidth_n10 | 6.25 to 12.5 MHz | 6.97 | 7.39 | 9.06 | 11.5 % | model, model |
| bandwidth_n18 | 6.25 to 12.5 MHz | 9.36 | 8.28 | 11.80 | 5.6 % | model, model |
| peaking_n10 | at most 1.5 dB | 0.86 | 0.39 | 1.39 | 7.2 % | model, model |
| peaking_n18 | at most 1.5 dB | 0.84 | 0.51 | 1.32 | 12 % | model, model |
| lock_typical, N = 10 | locked | 1 | | | | schematic, loop |
| lock_typical and lock, N = 18 | locked | 1 | 1 | 1 | | schematic, loop |
| static_phase | at most 20 ps | +1.50 (N = 10: +0.14) | -6.64 | +2.91 | 67 % | schematic, loop |
| power, in acquisition with the bias filters bypassed | at most 20 mW | 9.62 (N = 10: 6.36) | 7.36 | 13.12 | 52 % at tt | schematic, loop |
| model_agreement | at most 20 % | 7.3 (N = 10: 5.5) | 19.5 | 10.2 | 2.3 % | schematic and model, loop |
| random_jitter, rms, 10 kHz to 100 MHz | at most 4 ps at ss | 2.92 | 3.02 | no figure | 24 % | estimate, model |
| random_jitter_stretch | at most 3 ps | 2.92 | 3.02 | no figure | -0.7 % (stretch) | estimate, model |
| supply_jitter_stretch, peak to peak | at most 4 ps | 3.13 | 9.02 | no figure | -126 % (stretch) | estimate from schematic pushing, model |
| duty_monitor (largest error after zeroing, 3 duty cycles x 3 seeds) | at most 2 % | 0.66 | 0.69 | 1.09 | 46 % | schematic, dcm |
| logic_bench (failed checks) | 0 | 0 | | | | Icarus around the model, logic (one listed miss) |
| logic_reset (unknown output bits) | 0 | 0 | | | | Icarus, logic |
| setup_slack | at least 0 ns | 1.072 (slow Liberty corner) | | | 1.07 ns | extracted layout of the logic, flow |
| hold_slack | at least 0 ns | 0.024 (fast Liberty corner) | | | 0.024 ns | extracted layout of the logic, flow |
| route_violations | 0 | 0 | | | | extracted layout of the logic, flow |
| band_centre_low (band 0 at zero control) | at most 2.7 GHz at ff | 2.147 | 2.389 | 1.939 | 28 % | schematic, vco |
| band_centre_high (band 7 at zero control) | at least 4.1 GHz at ss | 5.008 | 4.835 | 5.039 | 18 % | schematic, vco |
| bias_settle (cold start from the supply ramp) | at most 1024 ns | 7.7 | 10.3 | 5.9 | 99 % | schematic, vco |
| startup_residual | at most 1 % of Iu | 3.6e-8 | 1.2e-5 | 1.1e-6 | large | schematic, vco |
| static_phase_nominal (\|nominal offset\| at zero control) | at most 20 ps | 0.32 | 0.35 | 0.22 | 98 % | schematic, pumps |
| static_phase_range (nominal offset at Vd = -0.12 and +0.12 V) | at most 20 ps | 22.5 | 48.4 | 15.6 | -142 % (missed at tt and ss) | schematic, pumps |
| loopmodel_bandwidth_n18 (judged at ff since commit 2368a61) | 6.25 to 12.5 MHz at ff | 9.36 | 8.28 | 11.80 | 5.6 % | model, loopmodel |

The four planted faults are caught in that run: the first pump's up mirror with half its fins raises `static_phase_nominal` to 27.3 to 44.9 ps, the second pump's doubled bias mirror raises `loopmodel_bandwidth_n18` to 14.8 to 30.7 MHz, the band search with its comparison turned round fails 128 checks of the logic bench, and the feedback clock constrained without its divide-by-N leaves -0.402 ns of setup slack. The thinnest margins are the swing variation at ss, the model's agreement with the transistors at ss (the slow tail of the loop at ss, whose window drifted 0.97 ps against its 1 ps bound), the bandwidth at N = 18 at ff and the peaking at N = 10 at ff.

That run took 1784 s on 8 cores and 157.3 CPU-minutes by its `times` line, inside the 180 that a 2-core machine finishes within 120 minutes, and the four loop runs took 73.9 of them. The clean-clone CI run of commit 725839e, the same but for the dcm bench's time step at ff, gave the same figures but that of the duty monitor at ff (0.993 %) and took 177.1 CPU-minutes, and two later runs of the same code took 173.1 and 181.4, so the CPU time of a whole run varies by up to 15 % from run to run on this machine. Since then the `loopmodel` row is judged at ff alone, where the bandwidth at N = 18 lies nearest its upper limit, and the model bench stops the jitter estimate as soon as the model refuses the bias lines' gains, as it does at ff (`doc/notes/ci-budget-with-sensor.md`). With both, the clean-clone CI run of commit c35b9c0 gave the same figures and took 1788 s and 154.9 CPU-minutes, 77.1 of them in the loop runs (`doc/results/ci-time.md`). The figures, design and plots are described in the datasheet (`doc/datasheet.md`), and the design's detail, the duty-cycle sensor and the way the loop bench runs the loop in the design guide (`doc/design.md`). The clean-clone CI run of commit 5ceff22, whose circuit is unchanged and whose push bench runs probed copies of stage 0 and the bias generator, gave the same figures but the pushing (0.127, 0.346 and 0.079 %/%), and that of commit eed62dc, with the same code, took 1941 s on 8 cores and 163.4 CPU-minutes by its `times` line, the loop runs 81.5 of them (`doc/results/ci-time.md`).

## Set-up and use

The project needs the tools of this machine image: ngspice 45 with the OSDI BSIM-CMG model, xschem, Tcl 8.6, Python 3 with `venv`, Icarus Verilog, Yosys with `read_slang` built in, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and KLayout, the ASAP7 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification from the project's benches. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine two commands do all set-up:

| Command | What it does |
|---|---|
| `make loop` | Exports the leaf netlists, builds the model's environment and runs the main job: the whole transistor loop at the typical corner with N = 18 |
| `make test` | Runs the unit tests (Tcl measurements and the model), then the whole `signoff run` over tt, ss and ff, and prints `signoff/pending` |

The model runs in `build/venv`, which `make venv` fills from the pinned `model/requirements.txt` (numpy, scipy and control). Other targets run one part while you work:

| Command | What it does |
|---|---|
| `make vco`, `make model` | The oscillator bench or the model bench at tt through `signoff sim` |
| `make push CORNER=ss` | The pushing bench at one corner |
| `make pump-offset CORNER=ss` | The pumps bench at one corner: both pump currents and the nominal static phase offset at zero control and at both ends of the control range, without mismatch |
| `make drift` | The oscillator at fixed bands from -40 to 125 C with probed copies of stage 0 and the bias generator, written to `doc/results/drift.md` with the currents, swings and edge charges and each frequency ratio split into a current, a swing and a capacitance term |
| `make logic` | The control logic's bench (synthesis, 69 cases around the loop model, reset test) through `signoff sim` |
| `make coldstart` | Cold start and calibration of the logic on the model at every corner and N, written to `doc/results/coldstart.md` |
| `make flow` | The control logic through the OpenROAD flow to a routed layout, with its slacks at the kit's slow and fast corners and the route violations, through `signoff sim` (about 4.5 CPU-minutes) |
| `make dividers`, `make pumps` | The divider, buffer, pump and detector testbenches at the corners and crossings (not part of CI) |
| `make crossings` | Each block's shortest bench, the oscillator, pumps and pfdcp benches among them, at the four crossings of the specification's ranges, the control logic's band search on each crossing's band table, and the loop bench at ss_rc_low with N = 10 and at ff_rc_high with N = 18, three runs at a time, written to `doc/crossings.md` (about 70 CPU-minutes, not part of CI) |
| `make jitter-check` | The transient check of the ring's phase-noise estimate at ss, two seeds, written to `doc/results/jitter-check.md` (about an hour, not part of CI) |
| `make ring-noise SECTION=after` | Each device's share of one ring stage's noise at ss, written to `doc/results/ring-noise.md` (not part of CI) |
| `make wires` | The whole sign-off run with 0.30 fF in place of 0.15 fF on every net (the configuration's `wires` entry at `-wires2x`, which names the run `quasip-wires2x`), and `doc/wire-loads.md` written from it and a run at 0.15 fF (WIRE_BASE=its report.json, or a run made first) by `scripts/wire_loads.py`; outside CI |
| `make model-test` | The model's unit tests alone |

Every sign-off run writes its decks and logs under `build/signoff/`. The sign-off configuration, `signoff/quasip.toml`, runs these benches:

| Bench | What it runs | Corners |
|---|---|---|
| `vco` | Ring, bias generator and start-up with their real loads, every band over the control range, and a cold start | tt, ss, ff |
| `push` | The same near 4.5 GHz with the supply moved by 1 % each way, with probed copies of stage 0 and the bias generator that give each bias branch's share of the ring current's excess over the unit current | tt, ss, ff |
| `pumps` | Detector, both pumps, filter and bias generator without mismatch: pump currents and the nominal offset at zero control and at both ends of the control range | tt, ss, ff |
| `pfdcp` | The same from power-up, and over 30 mismatch seeds | tt, ss, ff |
| `model` | The loop model's block benches at N = 10 and 18, then the jitter estimate | tt, ss, ff |
| `loopmodel` | The loop model's block benches at N = 18 alone, the bench of the second pump's planted fault | ff |
| `loop` | The whole transistor loop from a 30 ps step near lock, with the model on the same step | tt (N = 10 and 18), ss, ff |
| `dcm` | Output buffer and duty-cycle sensor at 40, 50 and 60 % duty over three mismatch seeds, with the SAR's decisions in the run | tt, ss, ff |
| `logic` | The control logic in Icarus around the loop model, and its reset test | one run |
| `flow` | The control logic through the OpenROAD flow, timed at the kit's slow and fast Liberty corners | one run |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | Leaf schematics (xschem), one block a file, with the reason for each size beside the device |
| `rtl/` | The control logic in synthesisable SystemVerilog (`quasip_ctrl` and its blocks) |
| `flow/` | The control logic's configuration, constraints, routing tracks and report hook for the OpenROAD flow, and `run.tcl`, which runs the flow |
| `cells/symbols/` | The project's own `nfet`, `pfet`, `cap` and `resistor` symbols |
| `spice/` | The levels above the leaves: `vco.spice` and `quasip_pll.spice` |
| `benches/` | `quasip.tcl`, the command-bench script that `signoff` runs, with one file of bench procedures for each bench and block testbench; `benches/logic/` holds the logic's testbenches and loop model |
| `tcl/` | Measurement library (edges, frequency, swing, lock, power, tuning curves, pump offset) |
| `model/` | The phase-domain loop model in Python (`python3 -m model bandwidth`, `step`, `compare`, `design`) |
| `scripts/` | `export_cells.tcl`, which netlists the leaves and adds the wire load, `plots.py`, which draws the plots in `doc/plots/` from a sign-off run's logs, `flow_layout.py`, which draws the logic's routed layout, and `band_tables.py`, which records the band tables of a sign-off run and generates the logic bench's `bands.svh` from them |
| `signoff/` | Configuration, the locked limits and the pending list |
| `tests/` | Unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet (`datasheet.md`), the design guide (`design.md`), the guides to the model, the control logic and the flow, the design review table, design notes and recorded results |

## Known gaps

Rows that are not met and parts not yet built stand in `signoff/pending` with their figures and reasons, and `make test` prints that list. Nothing else is skipped.

- Supply pushing misses at ss (0.346 %/% against 0.2, schematic, push bench, the clean-clone CI run of commit 5ceff22), and it also fails at 125 C with tt and ff transistors, by more at tt than at ss, after four recorded attempts (the fourth, share mirrors with regulated drains, reached 0.198 %/% at ss in scratch runs but raised the frequency gain and the fast-step sensitivity, `doc/notes/pushing-share-mirror-regulation.md`), so the supply-tone jitter at ss is 9.0 ps against the 4 ps stretch row (estimate from schematic pushing, model bench, same run).
- The pump's chopped sources make the nominal static phase offset move with the control voltage, so `static_phase_range` misses at tt and ss (22.5 and 48.4 ps against 20, schematic, pumps bench, the clean-clone CI run of commit cdd6fde) after three recorded attempts.
- The damping spreads from 0.95 to 2.05 over the corners and N (model fed by the schematic, model bench, the clean-clone CI run of commit cdd6fde), so the loop is overdamped at ss; four recorded attempts leave it (`doc/notes/damping-over-corners.md`).
- A fixed band drifts by up to 30.7 % over temperature at zero control (schematic with probed copies of stage 0 and the bias generator, `make drift` on commit 4dd4cec, `doc/results/drift.md`) against the plan's 5 %. The ring current rises 16.5 % against the unit current at band 0, and the swing that the buffer node reaches at speed falls by 17 to 18 % from -40 to 125 C against 6.5 % for the replica's DC swing; the split into current, swing and capacitance terms closes within 2 % in only 3 of 6 ratios (`doc/notes/drift-split-closure.md`), and the scratch attempts that cure the swing term also lower the ring's frequency gain (`doc/notes/drift-current-and-swing-terms.md`). With the band steps of about 1.13, this is why the logic's band search finds no band for 2.5 GHz at ss with fast passives (ss_rc_low, band 0 counts 82 against 64 ± 7) and for 4.5 GHz at ff with slow passives (ff_rc_high, band 7 counts 53), so the loop bench stops at its own search at both and the transistor loop does not start there. At ff_rc_high the largest step between band centres is also 1.228 against the 1.20 that the search needs, though the target midway across it is still found (logic in Icarus on the schematic's band tables, `make crossings` on commit 7506db6, `doc/crossings.md`).
- At tt the step from band 1 to band 2 is only 1.044 (schematic, vco bench, the clean-clone CI run of commit 4115064), about 2.7 counts of the band search's window near 2.5 GHz, so the search's rule, which wants a rise of two counts, ends 2.5 GHz at N = 10 in `search_fail` for some phases of the feedback edges (4 of 20 on the recorded tt table, logic in Icarus, `doc/notes/search-rise-rule-small-step.md`). Slices with equal steps cure it but raise the peaking at ff, N = 10 to 1.73 dB (model fed by scratch schematic runs, `doc/notes/band-steps.md`), so they wait for the damping work (`doc/notes/band-steps.md`).
- The loop runs at tt, N = 10 and 18, and at ff take 76 to 100 cycles and 20 to 23 CPU-minutes (schematic, loop bench, the clean-clone CI run of commit cdd6fde), against the plan's 46 cycles and 17 CPU-minutes, because the model's slow real pole leaves a tail after the 30 ps step; the transistor loop's static phase is taken on that tail, and its run at ss ends 0.03 ps inside its drift bound (same run).
- The bias filters' step into LOCKED is not simulated at transistor level and no row bounds it. The cold start from zero control runs on the model only (`doc/results/coldstart.md`).
- At ff the model refuses the jitter estimate's line gains, so no jitter figure is printed there.
- The duty-cycle sensor is judged at the bench's strobe timing, not at the SAR's own, and one ff reading moves by 2.5 LSB with the solver's step (schematic, dcm bench, the clean-clone CI run of commit cdd6fde against that of commit 725839e).
- With every wire load doubled to 0.30 fF (sign-off run of commit ed49daa, `doc/wire-loads.md`), five rows fail that pass at 0.15 fF; they stand under `quasip-wires2x` in the pending list.
- The routed logic is judged by the router's own rule checks only (`doc/flow.md`, Limits of the flow). Resistors and capacitors are ideal, because the kit has neither, and carry the specification's 20 % spread through `rscale` and `cscale`.
