# Loop bench over its CPU budget

## What failed
Each of the loop bench's four sign-off runs (tt at N = 10 and 18, ss and ff at N = 18) must finish within 17 CPU-minutes. In the clean-clone sign-off run of commit 2a55141 they took about 16, 13.3, 13.3 and 30 minutes, taken as the span of the files in each run folder. At ff the first whole run's time step collapsed at the 4.44 ps maximum step after 342 s, so the bench probed four more times at 3.33 ps and then ran 60 cycles (658 s).

## Cause
Four costs added up:

- The control preset came from linear interpolation between oscillator points 60 mV apart. On the convex tuning curve of band 6 at ff that put the first probe 44 MHz below the lock point. The bench then needed three or four probes of 16 ns (37 to 54 s each at ff), and a new lock point for each control move over 0.5 mV, to come within 0.1 MHz.
- The common-mode run in lock always ran 800 ns (200 s at ff), although at ff its samples agreed to 0.1 mV from 440 ns on.
- A run took every cycle that the model planned, up to 60.
- At ff an oscillator point had already collapsed at 4 ps and needed 3 ps, but the loop still started at 4.44 ps and threw its first run away.

## Fix
The bench now makes one whole transistor run of at most 46 reference cycles. Where the model needs more from the run's start, the run takes 46 and is judged by the same window as before, and the log gives the cycles that the model needs. The settling run with a behavioural oscillator and the ten-cycle transistor run, which served where the model needed more than 60 cycles, are gone.

The control is preset on the parabola through the three oscillator points nearest the interpolated control, solved for the lock point. The first probe at that preset gives the divider's edge and the bias lines' levels, as before. Where it misses the lock point by more than 0.1 MHz, a second probe corrects the control by Newton's step on the parabola's slope. A third, on the secant of the two, is made only where the model from the second probe's start needs more than 46 cycles while a start at the lock point would settle within 46. The run starts from the last probe, whatever its error, and the model takes that error as its start.

The common-mode run pauses every 80 ns from 400 ns and stops at the first pause at which its last two samples lie within the 0.05 mV tolerance. Otherwise it runs its 800 ns and is extrapolated as before. ngspice decides the stop in the deck's control script, and the bench checks that the table ends at the stop or at a pause whose samples had settled.

When any oscillator point of the bench reran at a smaller step, the probes and the run start at that share of the loop's step (0.75 at ff, so 3.33 ps).

The bench prints `cycles`, `settle_cycles` (the first cycle from which the offset stays within 2 ps of its mean over the judging window) and `run_cpu_s` (its own CPU time and that of its finished children, from `/proc/self/stat`).

## Runs
Schematic, `signoff sim` of the loop bench. CPU minutes are `run_cpu_s`, which agreed with the user and system time of the whole command to within 3 s. The machine carried 10 to 14 other simulations during these runs, so their wall-clock times were up to 2.8 times longer.

| Corner, N | Commit | CPU minutes | Cycles (model's plan) | Probes, miss from the lock point (MHz) | Locked | Spread, drift (ps) | Static phase (ps) | Step error (%) | settle_cycles |
|---|---|---|---|---|---|---|---|---|---|
| tt, 18 | f5d88b5 | 12.8 | 34 (34) | +4.907, -0.054 | 1 | 0.53, +0.34 | +0.68 | 4.2 | 11 |
| tt, 10 | f5d88b5 | 13.3 | 46 (58) | +0.587, +0.013 | 1 | 0.88, +0.86 | +0.07 | 5.0 | 14 |
| ff, 18 | f5d88b5 | 16.3 | 46 (56) | -4.840, -0.290 | 0 | 2.82, +2.84 | +1.36 | 8.5 | 27 |
| ff, 18 | 407c820 | 16.1 | 46 (56) | -4.840, -0.290 | 0 | 2.82, +2.84 | +1.36 | 8.5 | 27 |
| ss, 18 | 407c820 | 12.6 | 37 (37) | +10.062, +1.550, +0.003 | 1 | 1.09, -0.94 | -10.75 | 26.6 | 16 |

The tt runs take the same path on commit 407c820, because their second probe lands within 0.1 MHz and the third-probe rule is never asked. At ff on that commit the model from the second probe's start and from the lock point both need more than 46 cycles, so no third probe is made. At ff the common-mode run stopped at 400 ns with 0.4751 V, the value that the 800 ns run gave before. At ff the model needs 56 cycles from the run's start (60 from the lock point in the run of commit 2a55141), so the 46-cycle run ends while the offset still climbs from its undershoot of -2.1 ps toward the +2.7 ps at which the 60-cycle run of commit 2a55141 settled, and its window drifts by +2.84 ps against the 1 ps bound.

## Attempts that did not work
The first version of the paused common-mode run failed at tt and ff at its first pause. ngspice reported that pause as "doAnalyses: Too many iterations without convergence", where a small RC deck reports "pause requested", and the log check took it for a failure. The tt run went on through every later pause to 800 ns and gave the samples of an unpaused run (0.4699, 0.4700 and 0.4701 V), and a copy of the ff deck paused at 401 ns, off the clock edges, gave the same message. The log check now passes the one line after each "condition met" that starts with "doAnalyses:", and fails any other.

With two probes at most (commit f5d88b5), the run at ss started 1.55 MHz from the lock point: the first probe missed by +10.06 MHz, and Newton's step on the parabola's slope of 3.17 GHz/V, against about 2.7 GHz/V in the loop, left that much. From that start the model did not settle within 200 cycles, so the run was stopped before it ended. That is why the third probe is made where the start error, and not the loop, keeps the model from settling within 46 cycles.

## Runs with the saturated steering pair
With the bias of commit 1514724 (the steering pair saturated at ss, Icp2 at 0.9 and the filter capacitors at 17.6 pF) the loop at tt has a damping of 1.29 to 1.31 and a bandwidth of 6.97 to 9.36 MHz, and its slow real pole leaves a tail of about 2 ps after the 30 ps step. At 46 cycles the run at tt, N = 18 did not lock (drift +1.82 ps over the last 20 cycles, `signoff sim` on commit 3497337), nor at 60 cycles (drift +1.34 ps, commit 0384710), where the model's window had drifted 0.69 ps. The transistor loop's tail drifts about twice the model's there. The bench therefore plans for a model window that drifts by at most 0.4 of the 1 ps bound, allows up to 100 cycles, probes a third time whenever the second probe still misses the lock point by more than 0.1 MHz (at tt, N = 10 a start 1.2 MHz off needed 151 cycles), and at ff starts the probes and run at three quarters of the maximum step, because the whole loop's step collapsed there at the full step with or without a collapsed oscillator point.

In the clean-clone sign-off run of commit 30a1b64 every run locked:

| Corner, N | Cycles | CPU minutes (`run_cpu_s`) | Spread, drift (ps) | Static phase (ps) | Step error (%) |
|---|---|---|---|---|---|
| tt, 10 | 100 (the model needs 101) | 18.1 | 0.31, +0.19 | +0.24 | 6.0 |
| tt, 18 | 37 | 11.4 | 0.89, +0.92 | -0.48 | 4.6 |
| ss, 18 | 39 | 9.8 | 1.05, +0.99 | -6.65 | 19.6 |
| ff, 18 | 72 | 18.3 | 0.43, -0.30 | +2.64 | 9.9 |

Two runs exceed the 17 CPU-minutes of the plan, by 1.1 and 1.3 minutes, because at tt, N = 10 and at ff the model needs more than 46 cycles to settle the step within the window's margins. The runs at tt, N = 18 and ss lock with a drift of 0.92 and 0.99 ps against the 1 ps bound.

In the clean-clone sign-off run of commit 6e85e41, which changed no circuit, every run locked again:

| Corner, N | Cycles | CPU minutes (`run_cpu_s`) | Spread, drift (ps) | Static phase (ps) | Step error (%) |
|---|---|---|---|---|---|
| tt, 10 | 100 | 19.3 | 0.26, +0.09 | +0.25 | 6.3 |
| tt, 18 | 88 | 20.3 | 0.65, +0.47 | +1.45 | 7.0 |
| ss, 18 | 39 | 10.9 | 1.07, +0.99 | -6.65 | 19.5 |
| ff, 18 | 73 | 20.2 | 0.74, -0.27 | +2.81 | 10.0 |

At tt, N = 18 the search kept band 6 this time, with a gain of 20.6 GHz/V at the lock point, and the model's response from the run's start undershoots to -2.4 ps by cycle 20 and then climbs back with a time constant of about 30 cycles (-1.94 ps at cycle 40, -0.99 at 60, -0.47 at 80). The window's drift falls to 0.4 ps only at cycle 88, so the plan took 88 cycles where the run of commit 30a1b64 took 37. The transistor loop followed the same tail (-2.68 ps at cycle 21, -1.33 ps at cycle 36). Three of the four runs therefore exceed 17 CPU-minutes, by 2.3 to 3.3 minutes, and the whole CI still fits its budget (162.7 CPU-minutes). Shorter runs need a loop without the slow real pole, that is a damping nearer 1 at tt, which the damping's recorded attempts did not reach.
