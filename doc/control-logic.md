# Control logic

The control logic (`rtl/`, SystemVerilog) takes Quasip from reset to lock. It runs on the reference clock, apart from a 9-bit counter of feedback edges that runs on the feedback clock and crosses into the reference domain in Gray code through two flops. The logic starts when you set CTRL.enable, after you have written N into CTRL.nsel. Once it claims lock, it reads the output's duty cycle through the duty-cycle sensor `dcm`.

| File | Block |
|---|---|
| `quasip_ctrl.sv` | Top level: register block, and the wiring of the blocks below |
| `fb_counter.sv` | Feedback edge counter, registered in Gray code |
| `gray_sync.sv` | Two-flop synchroniser and Gray-to-binary conversion |
| `band_search.sv` | Band search over 64-cycle counting windows |
| `lock_detect.sv` | Lock and loss of lock from the running edge difference |
| `sequencer.sv` | Start-up state machine |
| `duty_sar.sv` | Successive approximation of the duty-cycle sensor's code |

## Ports

| Port | Direction | Function |
|---|---|---|
| `ref_clk` | in | 250 MHz reference, the clock of everything but the feedback counter |
| `rst_n` | in | Asynchronous reset, active low |
| `fb` | in | Feedback clock from `tspc_div` |
| `addr[2:0]`, `wdata[7:0]`, `write` | in | Register bus, sampled on the rising edge of `ref_clk` |
| `rdata[7:0]` | out | Register selected by `addr`, combinational |
| `enable` | out | Enables the PFD and the output buffer |
| `preset` | out | Closes the filter preset, which ties both filter nodes to the common-mode reference |
| `bias_preset` | out | Closes the bypass of the bias generator's line filters, high in every state but LOCKED |
| `band[2:0]` | out | Band code to the bias generator |
| `nsel[2:0]` | out | Divider setting, N = 2 (nsel + 5) |
| `result` | in | Duty-cycle sensor's comparator, 1 when the duty cycle is above the DAC's level |
| `swap` | out | Exchanges the sensor's clock and DAC sides |
| `sample` | out | One-cycle pulse on which the sensor's comparator decides |
| `code[6:0]` | out | Sensor's DAC code |

## Registers

| Register | Address | Bits |
|---|---|---|
| CTRL | 0 | 0 enable, 1 restart (reads 0), 4:2 nsel, 5 band_force, 6 auto_recal |
| BAND | 1 | 2:0 band_set (used with band_force), 5:3 band in use (read only) |
| STATUS | 2 | 0 lock, 1 searching, 2 search_fail, 5:3 state, 6 duty_ready |
| DUTY | 3 | Duty cycle in half-LSB units of the sensor's code, r_high + r_low (read only) |
| DUTY_OFFSET | 4 | Sensor offset in half-LSB units, r_high - r_low in two's complement (read only) |

Every register resets to zero, and DUTY and DUTY_OFFSET read 0 until the first duty-cycle reading completes. Writing CTRL with restart set starts the sequence again from the wait, whatever the state. Clearing enable returns the logic to OFF.

## Start-up sequence

| State | Code | enable | preset | bias_preset | Leaves when |
|---|---|---|---|---|---|
| OFF | 0 | low | closed | high | CTRL.enable is set |
| WAITING | 1 | low | closed | high | 256 reference cycles (1024 ns) have passed |
| SEARCHING | 2 | low | closed | high | the search keeps a band, or fails |
| ACQUIRING | 3 | high | open | high | lock is claimed, or 8192 cycles pass without it |
| LOCKED | 4 | high | open | low | lock is lost |
| FAILED | 5 | low | closed | high | restart, or CTRL.enable is cleared |

The wait covers the bias generator's start and the settling of the pumps' common mode, which the pfdcp bench measures at 282 ns (tt), 723 ns (ss) and 93 ns (ff) after power-up (clean-clone CI run of commit 725839e). During the wait and the search the detector is off and the preset holds the differential control at zero, so the search counts each band at its centre and the output buffer holds both outputs low. With band_force set the search is skipped and band_set is used. A lost lock returns to ACQUIRING, with the detector still running, or with auto_recal set to WAITING and a new search.

## Band search

Each window waits 16 reference cycles for the ring to settle in the new band and then counts feedback edges over 64 reference cycles, so that a band running exactly at the target counts 64. The loop model switches bands at once, so the 16-cycle settling (64 ns) has not been checked on the transistors; the oscillator bench starts each band from a supply ramp, not from a band change.

1. Three binary steps from band 4 keep each trial bit when the count is at most 64. This ends in the highest band whose count is at most 64, or band 0.
2. A fourth window counts the next band up, or the kept band itself where it has no count yet (band 0 when every trial was too fast). There is no fourth window when band 7 is kept.
3. Of the kept band and the next band up, the one whose count is nearer 64 is chosen, and it is accepted if its count lies within 64 ± 7.

The search ends in `search_fail` if neither count is within 64 ± 7, if a window counts no edges, or if a count fails to fall by at least two when the band falls from one window to the next (or to rise by two when it rises). Two counts is half of the smallest band step measured near 64 (about 3.5 counts, ss, band 6 to band 7), rounded up, and more than the window's own quantisation of one count. A feedback clock that does not follow the band, such as a self-oscillating `div2` on a dead ring, is caught by that rule. On the present tables the step from band 1 to band 2 is only about 2.7 counts near 2.5 GHz at tt, so 2.5 GHz at N = 10 ends in `search_fail` for some phases of the feedback edges (`doc/notes/search-rise-rule-small-step.md`).

## Lock detection

The detector keeps the running difference between the feedback edges and the reference cycles since the detector was enabled. It takes that difference as its anchor, and claims lock once the difference has stayed within one of the anchor for 1024 cycles. A move of two drops the lock and takes a new anchor. One count of tolerance is needed because a Gray sample taken on a feedback edge reads either the old or the new count. A slip of a single cycle therefore stays within the tolerance, and a slip of two or more is caught. Lock not claimed within 8192 cycles of enabling the detector sets `search_fail`.

The rule judges frequency, not phase. The logic bench shows (`doc/results/coldstart.md`) that the loop model claims lock at 1026 cycles at every corner, while at ss with N = 18 the phase still lies 16 ps from its reference edge and comes within 20 ps for good only after 958 cycles, because the loop is overdamped there.

## Logic bench

`make logic` runs the bench through `signoff sim`; `signoff run` runs it as the `logic` bench. It synthesises the logic with Yosys (`read_slang`, `synth`, `check -assert`) and fails on any warning but the one listed in `benches/logic.tcl`. It then runs 69 cases in Icarus, each from reset, around the loop model in `benches/logic/loop_model.sv`: the step equations of the phase-domain model, event by event, with the band tables of tt, ss and ff recorded from the oscillator bench and the pump currents, df/dI and filter capacitance recorded from the model bench (`doc/results/band-tables.txt`, turned into `benches/logic/bands.svh` by `scripts/band_tables.py`). Each check prints a line, and the bench prints `failures`, the count of failed checks, with every case that does not finish, any unparsed line and any synthesis warning counted as a failure.

| Cases | What they check |
|---|---|
| `cold_{tt,ss,ff}_n{10..18}` | Cold start: the band that the table's counts predict, lock within 8192 cycles, lock held for 3072 more, the control inside its range, STATUS and BAND |
| `midway_{tt,ss,ff}_b{0..6}` | A target midway between two band centres, by moving the reference at N = 14 |
| `above_*`, `below_*` | A target above or below every band ends in `search_fail`; the first window's count is right up to 284 edges |
| `railed` | An output pinned 1 % short of the target never claims lock and ends in `search_fail` at 8192 cycles |
| `coincident` | Feedback edges spread over 3 ps either side of the sampling edge for 16384 cycles never drop a true lock |
| `slip` | Three edges lost in lock drop the lock, which returns without a new search |
| `fixed`, `dead` | A feedback clock that ignores the band, and no feedback edges, end in `search_fail` |
| `restart`, `recal`, `force` | Restart from lock, a new search after a lost lock with auto_recal, and a forced band |
| `registers` | CTRL, BAND, STATUS, DUTY and DUTY_OFFSET before the first reading |
| `duty_d{0,1,42,63,64,85,126,127}` | A sensor at code D without offset reads DUTY = 2D, DUTY_OFFSET = 0 and STATUS.duty_ready |
| `offset_p3_d{85,124}`, `offset_m5_d{5,42}` | A sensor offset of k = +3 or -5 LSB reads DUTY = 2D and DUTY_OFFSET = 2k |
| `duty_after_lock` | No sample pulse before lock, DUTY 0 and duty_ready low in lock until the reading ends, the first pulse at least 64 cycles after the claim, 14 pulses and 953 ± 2 cycles for the reading |
| `duty_restart` | A restart keeps the last reading and clears duty_ready, and the next lock reads the sensor again with a new code and offset |
| `duty_slip` | A lock lost after five pulses drops the reading, stores nothing and reads again after lock returns |
| `step_{tt,ss,ff}` | The loop model's response from the sequencer's hand-over at N = 18, with the band's curve straightened to its tangent at the lock point, against the Python model's response on the same loop (`python3 -m model compare`), within 5 % of the first offset |

With the band tables of the scaled ring (commit 3c73afd), the step cases agree within 3.47 % (tt) and 0.47 % (ss) of their first offset, so the Icarus model is the Python model's loop to that degree; the bench straightens the band's curve to its tangent at the lock point, because the Python model takes kv as constant over a step. At ff they part by 8.11 %, over the 5 % bound, which the bench lists as a miss rather than a failure: the parabola through band 6's three points at ff (3.162, 4.356 and 8.295 GHz) puts the 4.5 GHz lock at +6.7 mV with a tangent of 22.7 GHz/V, where the model bench measured +4.7 mV and 23.7 GHz/V on the oscillator's finer points, because the ff curves bend sharply above zero control. A band table with more points at ff would mend it. Every case also checks that `enable` stays low and the preset closed in every state before acquisition, that the detector is enabled at least 16 cycles and at least the recorded common-mode settling time after the start, that every claim of lock follows 1024 cycles with 1024 ± 2 feedback edges, that `bias_preset` is high in every state but LOCKED and low in LOCKED, that `swap`, `sample` and `code` are low in every state but LOCKED from one cycle after leaving it, and that every `sample` pulse lasts one cycle and rises at least 64 cycles after the last change of `code` or `swap`.

The duty-cycle cases run at tt with N = 18 around a behavioural sensor in `logic_tb.sv`, set by `+duty=D` and `+offset=K`. Its duty cycle lies midway in code D, so that no comparison ties, and it adds K LSB to the comparison with `swap` high and subtracts K with `swap` low. Its `result` is unknown for 6 ns after each rise of `sample`. Every other case runs with D = 64 and no offset, and the sensor checks above cover the readings made in its locks. The bench has no model of the transistor sensor yet.

Where a band table cannot serve a case, the logic must still do what its rules say (end in `search_fail`), and the bench prints the case as a listed miss, which does not count as a failure. On the band tables of the design before its band slices were set for even steps, three cases were such misses: the targets midway between bands 1 and 2 at tt and at ff, and N = 12 at ff (3.0 GHz, counts 55.6 and 73.0), because the step from band 1 to band 2 (1.28 at tt, 1.31 at ff) exceeded what 64 ± 7 accepts (`doc/notes/band-steps.md`). On the present tables, whose largest step is 1.20, there are none.

The railed case pins the output frequency itself. A control voltage railed 1 % short is not enough, because the second pump's pulses then lengthen until its current makes up the difference, and the loop locks in frequency with a static phase error of a few hundred picoseconds.

The test bench also has a `search` case, which the logic bench does not run. It runs the search alone for a target given as `+target=HZ` at `+n=N`, with the reference at the target divided by N, prints each counting window's band and count and then the band kept or `search_fail`, and ends with the search. `make crossings` runs it on the band table of each crossing's oscillator run, through a header that `scripts/band_tables.py` writes with that table alone (`doc/crossings.md`).

The reset test (`benches/logic/reset_tb.sv`) holds reset with the feedback clock stopped, releases it and clocks the logic for 300 cycles, reading every output and every register address four times. It prints `reset_unknowns`, the count of output bits that are x or z.

## Duty-cycle reading

The SAR (`duty_sar.sv`) starts one cycle after the sequencer enters LOCKED. It finds the sensor's 7-bit code twice, MSB first, first with `swap` high and then with `swap` low. For each bit it sets the trial code, waits for the sensor to settle, pulses `sample` for one cycle and keeps the bit if `result` is 1. The two codes found are r_high (swap high) and r_low (swap low), and both registers are written together when the second code is found.

| Step | Reference cycles |
|---|---|
| Claim of lock to the first trial code | 1 |
| Change of code or swap to the rise of `sample` (SETTLE) | 64 |
| `sample` high | 1 |
| Fall of `sample` to the read of `result` (DECIDE) | 3 |
| One bit | 68 |
| Whole reading, 14 bits | 953 (3.81 µs) |

SETTLE is a parameter of `duty_sar`, and its final value will be set by the dcm bench. The default of 64 cycles (256 ns) suits a sensor that averages `clkp` on a node with a time constant between 26 and 46 ns. The 5.5 time constants needed to come within half an LSB after a full-scale step, as when `swap` changes, then fit in 256 ns, and the ripple of a 2.5 GHz clock on that node stays below half an LSB. `result` passes through two flops, so the comparator has two cycles (8 ns) from the rise of `sample` to decide. The sensor must hold `result` from its decision until the next pulse, and it must give 1 for a duty cycle above the DAC's level at both settings of `swap`.

DUTY is r_high + r_low, the mean of the two readings in half-LSB units, so a duty cycle at code D reads 2D and the half LSB is kept. Because `swap` exchanges the sensor's clock and DAC sides, an offset of the comparator or the DAC that moves one reading up by k LSB moves the other down by k, and cancels in DUTY. DUTY_OFFSET is r_high - r_low. An offset that raises the swap-high reading by k LSB and lowers the swap-low reading by k therefore reads 2k, and a negative DUTY_OFFSET means the swap-low reading is the higher one. Each reading is limited to codes 0 to 127, so the offset cancels only while D - |k| and D + |k| both lie in that range.

The reading is taken once in each lock. A lost lock, a restart or a cleared CTRL.enable drops a reading in progress and sets `swap`, `sample` and `code` low, and the next claim of lock starts a new reading. DUTY and DUTY_OFFSET keep the last complete reading until a new one completes. STATUS.duty_ready is high while they hold a reading taken in the present lock, and it falls whenever the logic leaves LOCKED. To read the duty cycle again, for example after the part has warmed up, write CTRL with restart set and wait for lock and duty_ready.

## Synthesis

Yosys 0.69 reads the seven files with `read_slang` and synthesises `quasip_ctrl` to 1669 generic cells, with 0 problems from `check`. The only warning is ABC's note that a network it was given is combinational, which the bench lists as harmless.

## Layout

The flow bench (`make flow`) takes the logic through the OpenROAD flow to a routed layout on asap7, timed at the kit's slow and fast Liberty corners with a 5 % derate, with the reference at 4 ns and the feedback clock at 1.653 ns. In the `signoff sim` run of the flow bench on commit 46ffec2 the extracted layout has 1.072 ns of setup slack and 0.024 ns of hold slack at the worse corner and no route violation, with 2272 cells in 294 um2. The constraints, corners, floorplan and figures are described in `doc/flow.md`.

## Transistor loop

The loop and model benches take their band from the logic: `logic_search` in `benches/logic.tcl` runs the logic's search in Icarus (`benches/logic/search_tb.sv`) on the ring's frequencies at zero control, measuring a band with the oscillator bench only when the search first asks for it. The transistor loop then starts with that band, the preset open, the bias filters bypassed and the detector enabled, as the sequencer leaves them in ACQUIRING. Its control starts at the lock point rather than at zero, and the cold start from zero runs on the model (`make coldstart`), because a frequency step from zero control takes up to 962 cycles to settle at ss, far beyond a transistor run.
