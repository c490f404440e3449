# Control logic

The control logic (`rtl/`, SystemVerilog) takes Quasip from reset to lock. It runs on the reference clock, apart from a 9-bit counter of feedback edges that runs on the feedback clock and crosses into the reference domain in Gray code through two flops. The logic starts when you set CTRL.enable, after you have written N into CTRL.nsel.

| File | Block |
|---|---|
| `quasip_ctrl.sv` | Top level: register block, and the wiring of the blocks below |
| `fb_counter.sv` | Feedback edge counter, registered in Gray code |
| `gray_sync.sv` | Two-flop synchroniser and Gray-to-binary conversion |
| `band_search.sv` | Band search over 64-cycle counting windows |
| `lock_detect.sv` | Lock and loss of lock from the running edge difference |
| `sequencer.sv` | Start-up state machine |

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
| `swap`, `sample`, `code[6:0]` | out | Duty-cycle sensor controls, held low until the sensor exists |

## Registers

| Register | Address | Bits |
|---|---|---|
| CTRL | 0 | 0 enable, 1 restart (reads 0), 4:2 nsel, 5 band_force, 6 auto_recal |
| BAND | 1 | 2:0 band_set (used with band_force), 5:3 band in use (read only) |
| STATUS | 2 | 0 lock, 1 searching, 2 search_fail, 5:3 state |
| DUTY | 3 | duty[7:0] in half-LSB units; reads 0 until the duty-cycle sensor exists |
| DUTY_OFFSET | 4 | signed offset in half-LSB units; reads 0 until the duty-cycle sensor exists |

Every register resets to zero. Writing CTRL with restart set starts the sequence again from the wait, whatever the state. Clearing enable returns the logic to OFF.

## Start-up sequence

| State | Code | enable | preset | bias_preset | Leaves when |
|---|---|---|---|---|---|
| OFF | 0 | low | closed | high | CTRL.enable is set |
| WAITING | 1 | low | closed | high | 256 reference cycles (1024 ns) have passed |
| SEARCHING | 2 | low | closed | high | the search keeps a band, or fails |
| ACQUIRING | 3 | high | open | high | lock is claimed, or 8192 cycles pass without it |
| LOCKED | 4 | high | open | low | lock is lost |
| FAILED | 5 | low | closed | high | restart, or CTRL.enable is cleared |

The wait covers the bias generator's start and the settling of the pumps' common mode, which the pfdcp bench measures at 233 ns (tt), 666 ns (ss) and 76 ns (ff) after power-up. During the wait and the search the detector is off and the preset holds the differential control at zero, so the search counts each band at its centre and the output buffer holds both outputs low. With band_force set the search is skipped and band_set is used. A lost lock returns to ACQUIRING, with the detector still running, or with auto_recal set to WAITING and a new search.

## Band search

Each window waits 16 reference cycles for the ring to settle in the new band and then counts feedback edges over 64 reference cycles, so that a band running exactly at the target counts 64. The loop model switches bands at once, so the 16-cycle settling (64 ns) has not been checked on the transistors; the oscillator bench starts each band from a supply ramp, not from a band change.

1. Three binary steps from band 4 keep each trial bit when the count is at most 64. This ends in the highest band whose count is at most 64, or band 0.
2. A fourth window counts the next band up, or the kept band itself where it has no count yet (band 0 when every trial was too fast). There is no fourth window when band 7 is kept.
3. Of the kept band and the next band up, the one whose count is nearer 64 is chosen, and it is accepted if its count lies within 64 ± 7.

The search ends in `search_fail` if neither count is within 64 ± 7, if a window counts no edges, or if a count fails to fall by at least two when the band falls from one window to the next (or to rise by two when it rises). Two counts is half of the smallest band step measured near 64 (about 3.5 counts, ss, band 6 to band 7), rounded up, and more than the window's own quantisation of one count. A feedback clock that does not follow the band, such as a self-oscillating `div2` on a dead ring, is caught by that rule.

## Lock detection

The detector keeps the running difference between the feedback edges and the reference cycles since the detector was enabled. It takes that difference as its anchor, and claims lock once the difference has stayed within one of the anchor for 1024 cycles. A move of two drops the lock and takes a new anchor. One count of tolerance is needed because a Gray sample taken on a feedback edge reads either the old or the new count. A slip of a single cycle therefore stays within the tolerance, and a slip of two or more is caught. Lock not claimed within 8192 cycles of enabling the detector sets `search_fail`.

The rule judges frequency, not phase. The logic bench shows (`doc/results/coldstart.md`) that the loop model claims lock at 1026 cycles at every corner, while at ss with N = 18 the phase still lies 16 ps from its reference edge and comes within 20 ps for good only after 958 cycles, because the loop is overdamped there.

## Logic bench

`make logic` runs the bench through `signoff sim`; `signoff run` runs it as the `logic` bench. It synthesises the logic with Yosys (`read_slang`, `synth`, `check -assert`) and fails on any warning but the one listed in `benches/logic.tcl`. It then runs 54 cases in Icarus, each from reset, around the loop model in `benches/logic/loop_model.sv`: the step equations of the phase-domain model, event by event, with the band tables of tt, ss and ff recorded from the oscillator bench and the pump currents, df/dI and filter capacitance recorded from the model bench (`doc/results/band-tables.txt`, turned into `benches/logic/bands.svh` by `scripts/band_tables.py`). Each check prints a line, and the bench prints `failures`, the count of failed checks, with every case that does not finish, any unparsed line and any synthesis warning counted as a failure.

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
| `registers` | CTRL, BAND, STATUS, DUTY and DUTY_OFFSET |
| `step_{tt,ss,ff}` | The loop model's response from the sequencer's hand-over at N = 18, with the band's curve straightened to its tangent at the lock point, against the Python model's response on the same loop (`python3 -m model compare`), within 5 % of the first offset |

With the band tables of the scaled ring (commit 3c73afd), the step cases agree within 3.47 % (tt) and 0.47 % (ss) of their first offset, so the Icarus model is the Python model's loop to that degree; the bench straightens the band's curve to its tangent at the lock point, because the Python model takes kv as constant over a step. At ff they part by 8.11 %, over the 5 % bound, which the bench lists as a miss rather than a failure: the parabola through band 6's three points at ff (3.162, 4.356 and 8.295 GHz) puts the 4.5 GHz lock at +6.7 mV with a tangent of 22.7 GHz/V, where the model bench measured +4.7 mV and 23.7 GHz/V on the oscillator's finer points, because the ff curves bend sharply above zero control. A band table with more points at ff would mend it. Every case also checks that `enable` stays low and the preset closed in every state before acquisition, that the detector is enabled at least 16 cycles and at least the recorded common-mode settling time after the start, that every claim of lock follows 1024 cycles with 1024 ± 2 feedback edges, and that `bias_preset` is high in every state but LOCKED and low in LOCKED.

Where a band table cannot serve a case, the logic must still do what its rules say (end in `search_fail`), and the bench prints the case as a listed miss, which does not count as a failure. On the band tables of the design before its band slices were set for even steps, three cases were such misses: the targets midway between bands 1 and 2 at tt and at ff, and N = 12 at ff (3.0 GHz, counts 55.6 and 73.0), because the step from band 1 to band 2 (1.28 at tt, 1.31 at ff) exceeded what 64 ± 7 accepts (`doc/notes/band-steps.md`). On the present tables, whose largest step is 1.20, there are none.

The railed case pins the output frequency itself. A control voltage railed 1 % short is not enough, because the second pump's pulses then lengthen until its current makes up the difference, and the loop locks in frequency with a static phase error of a few hundred picoseconds.

The reset test (`benches/logic/reset_tb.sv`) holds reset with the feedback clock stopped, releases it and clocks the logic for 300 cycles, reading every output and every register address four times. It prints `reset_unknowns`, the count of output bits that are x or z.

## Duty-cycle reading

The SAR is not built yet, and DUTY and DUTY_OFFSET read zero. After lock the SAR reads the duty-cycle sensor once with `swap` high and once with `swap` low and stores the offset. It then keeps converting with `swap` low, subtracts the stored offset and updates DUTY after every conversion, so that DUTY follows the output as the part warms up. The logic bench must change the duty cycle after lock and check that DUTY follows.

## Synthesis

Yosys 0.69 reads the six files with `read_slang` and synthesises `quasip_ctrl` to 1426 generic cells, with 0 problems from `check`. The only warning is ABC's note that a network it was given is combinational, which the bench lists as harmless.

## Layout

The flow bench (`make flow`) takes the logic through the OpenROAD flow to a routed layout on asap7, timed at the kit's slow and fast Liberty corners with a 5 % derate, with the reference at 4 ns and the feedback clock at 1.653 ns. In the `signoff sim` run of the flow bench on commit 42392fc the extracted layout has 1.065 ns of setup slack and 0.027 ns of hold slack at the worse corner and no route violation, with 1936 cells in 251 um2. The constraints, corners, floorplan and figures are described in `doc/flow.md`.

## Transistor loop

The loop and model benches take their band from the logic: `logic_search` in `benches/logic.tcl` runs the logic's search in Icarus (`benches/logic/search_tb.sv`) on the ring's frequencies at zero control, measuring a band with the oscillator bench only when the search first asks for it. The transistor loop then starts with that band, the preset open, the bias filters bypassed and the detector enabled, as the sequencer leaves them in ACQUIRING. Its control starts at the lock point rather than at zero, and the cold start from zero runs on the model (`make coldstart`), because a frequency step from zero control takes up to 962 cycles to settle at ss, far beyond a transistor run.
