# Layout of the control logic

The control logic `quasip_ctrl` is taken from its SystemVerilog to a routed layout by the stock OpenROAD-flow-scripts flow on the asap7 platform: Yosys synthesis (reading the sources with `read_slang`), floorplan, placement, clock tree, global and detailed routing, fill, extraction with OpenRCX and the GDS merge in KLayout. The project holds only the design's own configuration, constraints and one report hook, in `flow/`. The flow's scripts and the platform's files are used where they are installed (`$FLOW_HOME`), and everything that the tools write at run time goes in the run folder under `build/`.

| File | Contents |
|---|---|
| `flow/config.mk` | Sources, Liberty corners, floorplan and placement settings |
| `flow/constraint.sdc` | Clocks, clock groups, port delays and derate |
| `flow/corner_report.tcl` | Hook after the final report, which writes each corner's worst setup and hold path of every path group to `6_corners.rpt` |
| `flow/run.tcl` | Runs the flow through `make finish` in a work folder, on one thread |
| `benches/flow.tcl` | The flow bench, which runs the flow and reads its reports |
| `scripts/flow_layout.py` | Draws the routed layout of one run |

## Running the flow

`make flow` runs the flow bench through `signoff sim`, and `signoff run` runs it as the `flow` bench. You can also run `tclsh benches/quasip.tcl flow`, which works in `build/run/flow` (or in `SIGNOFF_DIR` when it is set), or the flow alone with `tclsh flow/run.tcl DIR`. The flow needs `FLOW_HOME`, Yosys with `read_slang` built in, OpenROAD and KLayout. Each run empties the `logs`, `objects`, `reports` and `results` folders of its work folder first, so every figure comes from a whole run. The flow's own output goes to `flow.log` in the work folder.

The bench prints these figures, and fails when a report is missing, a slack or count line cannot be read, or two reports disagree:

| Figure | Meaning |
|---|---|
| `setup_slack_slow_ns`, `setup_slack_fast_ns` | Worst setup and recovery slack at each corner, over every path group |
| `hold_slack_slow_ns`, `hold_slack_fast_ns` | Worst hold and removal slack at each corner |
| `setup_slack_ns`, `hold_slack_ns` | The worse of the two corners, judged by the rows `setup_slack` and `hold_slack` (at least 0) |
| `violations` | Violations left by the detailed router, judged by `route_violations` (0) |
| `area_um2`, `utilization_pct`, `cells` | Cell area, its share of the core, and the cells without fill and tap cells |

The slacks come from `6_corners.rpt`, and their worst setup slack must equal the worst slack in the flow's own final report. The violations are the entries of the router's DRC report, which must equal the count in the router's log after its last iteration.

## Constraints

| Clock | Port | Period | Reason |
|---|---|---|---|
| `ref_clk` | `ref_clk` | 4.000 ns | 250 MHz reference |
| `fb` | `fb` | 1.653 ns | 1.2 times the fastest band centre at ff (band 7 at zero control, 5.04 GHz) divided by the smallest N of 10 |

The band centre is that of the oscillator bench in the clean-clone sign-off run of commit 6e85e41. The counter sees band centres while the search counts with the control preset to zero, and at most 450 MHz in lock. The two clocks are asynchronous to each other, because the counter crosses into the reference domain in Gray code through two flops, so no path between them is timed.

Every input but the two clocks has an input delay of 0.8 ns against `ref_clk`, and every output an output delay of 0.8 ns, a fifth of the reference period on each side. This includes `rst_n`, whose recovery and removal checks at the reference-domain flops are timed. A derate of 5 % is set with `set_timing_derate -early 0.95` and `-late 1.05`, which scales the cell and net delays of clock and data paths but not the setup and hold times. On the worst path of the routed layout of the run below it costs 30 ps of slack at the slow corner (1.0646 ns, and 1.0946 ns when that layout is timed again without the derate).

## Corners and floorplan

| Corner | Liberty | Conditions | Used for |
|---|---|---|---|
| slow | asap7 RVT SS, NLDM | 0.63 V, 100 C | Synthesis, then timing and repair at every step |
| fast | asap7 RVT FF, NLDM | 0.77 V, 0 C | Timing and repair at every step |

These are the kit's Liberty corners, not the analog corners of the specification, because the kit has no Liberty file at 0.665 V and 125 C or at 0.735 V and -40 C. Both corners are timed with the same parasitics, because the platform gives OpenRCX one rules file.

The core is square, at 40 % utilization: 23.98 by 23.76 um inside a die of 28.04 um on a side, with 2 um of margin. Placement aims at a density of 0.60, and every cell is padded by one site on each side, which cut the pin access of each of the two routing steps from 36 s to 13 s (development runs with and without the padding). The power grid, pin placement, tap cells and routing layers (M2 to M7, clocks from M4) are the platform's.

## Results

The figures below come from the `signoff sim` run of the flow bench on commit 42392fc (`make flow`). They are those of the extracted layout: the routed layout with its OpenRCX parasitics, timed with the kit's Liberty files.

| Figure | slow | fast | Worst | Row |
|---|---|---|---|---|
| Setup slack | 1.065 ns | 1.382 ns | 1.065 ns | `setup_slack`, met |
| Hold slack | 0.063 ns | 0.027 ns | 0.027 ns | `hold_slack`, met |
| Route violations | | | 0 | `route_violations`, met |

The worst setup path is the feedback counter's ripple incrementer (`counter.count[0]` to `counter.count[8]`, arriving 621 ps after the clock edge at the slow corner). The final report gives a least feedback period of 0.589 ns (1.70 GHz), well above the 1.09 GHz that band 7 at +0.12 V gives at ff divided by 10 (10.93 GHz, oscillator bench in the run of commit 6e85e41). The reference domain's worst setup path is the register read from `addr[1]` to `rdata[0]`, with 2.125 ns of slack between the two port delays. The worst hold slack is that of `detector.ref_count[0]` onto itself at the fast corner.

The layout has 1936 cells without fill and tap cells, 251 um2 of cells at 44 % of the core. There are 249 flops, each the kit's asynchronous set and reset flop with its own tie-high cell on the unused set, so 259 of the cells are tie cells. The rest are 1069 multi-input gates, 275 inverters, 33 clock buffers and inverters, and 51 buffers that the timing repair inserted. The detailed router needed four iterations (305, 19, 1 and 0 violations).

The run took 353 CPU-seconds (5.9 CPU-minutes) and 351 s of wall time on one core. The detailed router took 203 s of it, 164 s of which in its first two iterations, each a whole pass over the layout. The flow's other 18 steps took 124 s, of which about 50 s is spent reading the ten Liberty files of the two corners at the start of each of the 15 OpenROAD steps among them (3.4 s each time).

CI runs the bench twice, once as the `flow` bench and once under its planted fault (below), which adds 13.7 CPU-minutes to the 162.7 that the clean-clone CI run of commit 6e85e41 took without them. That sum, about 176 of CI's 180 CPU-minutes, has not yet been measured in one CI run.

![Routed layout](plots/flow_layout.png)

## Planted fault

The fault `flow_slip` (`tests/faults/flow_slip.patch`) leaves the division by N out of the feedback clock's period in `flow/constraint.sdc`, which times the counter at the oscillator's frequency, with a period of 0.165 ns, ten times too short. The flow still runs to the end, because the timing repair cannot close the path and stops, leaving 77 repair buffers in place of 51. In a `signoff sim` run of the flow bench on a copy of commit 42392fc with the patch applied, the setup slack is -0.405 ns at the slow corner and -0.095 ns at the fast one, so the row `setup_slack` fails, while `hold_slack` (0.027 ns) and `route_violations` (0) are still met. That run took 470 CPU-seconds (7.8 CPU-minutes), more than the run without the fault, because its detailed router needed a fifth iteration on three stubborn violations, which took 112 s.

## Limits of the flow

Only the detailed router's own rule checks judge the routing. The kit's KLayout DRC deck, LVS (the flow's `make lvs` fails as installed), an equivalence check and a simulation of the routed netlist are not run. Both corners use the same parasitics. The port delays are budgets, not taken from the analog blocks. The release of `rst_n` is not timed at the counter's flops, which run on `fb` and take the reset asynchronously to it.
