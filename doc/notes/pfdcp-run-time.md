# Detector and pump bench over its run-time budget

## What failed
The pfdcp bench took 407, 370 and 410 s at tt, ss and ff in the clean-clone sign-off run of commit 2a55141, against the 4 CPU-minutes a corner that the sign-off run's budget gives it. A planted fault reruns it at every corner, so it counts six times in the whole run.

The run folders of that run split the time at tt as follows (the span of each run's files, one ngspice run at a time):

| Run | Simulated | Time |
|---|---|---|
| Common-mode settling from power-up | 800 ns, 80 ps step | 115 s |
| Pump currents | 9.4 ns | 1.5 s |
| Nominal offset and the two ends of the control range, each end with a probe | 5 runs of 30.9 ns, 20 ps step | 36 s |
| 30 mismatch seeds | 30 runs of 30.9 ns, 20 ps step | 254 s |

At ss and ff the settling run took 124 s and the seeds 212 and 243 s. In every run ngspice spent about 90 % of its time evaluating the BSIM-CMG devices (6.2 of 6.9 s for seed 1017 at tt, 7200 Newton iterations over 2308 time points), so a run costs in proportion to its iterations. Of a seed's 30.9 ns, the supply ramp and the three held reference cycles took 32 % of the time points and the two measured windows 57 %; at a 100 ps step about three quarters of the windows' points fall at the clock edges (about 90 at each rising edge and 45 at each falling one, seed 1017 at ff). The probes of the two ends ran the whole 30.9 ns although only the control voltage at the release (12 ns) was read from them.

Several ways to cut the time changed the result. Each row below gives the offsets of the nominal circuit and of seeds 1017, 1357, 1221 and 1068 at tt (schematic, against +0.278, +0.705, -18.901, -9.844 and +7.211 ps from power-up with three held cycles at a 20 ps step and a relative tolerance of 1e-4, which took 35.7 s for the five runs):

| Attempt | Offsets (ps) | Five runs |
|---|---|---|
| Seeds started from the DC operating point at full supply, three held cycles | +0.278, +0.582, -14.037, -9.908, +7.281 | 39.3 s |
| Same, one held cycle | +0.284, +1.044, -16.634, -9.867, +6.805 | 35.6 s |
| Power-up with one held cycle instead of three | +0.276, +1.187, -18.766, -9.561, +6.704 | 31.9 s |
| 100 ps step, relative tolerance 1e-3 | +0.352, +0.756, -18.972, -9.348, +7.924 | 12.4 s |
| 100 ps step, relative tolerance 3e-4 | +0.283, +0.715, -18.904, -9.937, +7.235 | 18.9 s |
| 100 ps step, relative tolerance 2e-4, chgtol 1e-15 | seed 1357 collapsed at 100, 75, 60 and 50 ps | |

At ff the 3e-4 tolerance moved seed 1085 by 0.20 ps (-7.619 against -7.418 ps) and seed 1068 by 0.13 ps, which leaves too little of the 0.3 ps that a seed may move. The settling run at a relative tolerance of 1e-3 collapsed ("Timestep too small", node `band0`) 0.3 to 0.6 ns into the supply ramp at every maximum step tried above 80 ps (100, 120, 160 and 200 ps, and 120 ps with a first step of 0.5 or 10 ps), and at 3e-3 or 2e-3 with an 80 ps step it collapsed at 45 ns or 0.4 ns.

## Cause
The offsets are taken while the filter is still moving. With the preset held, each seed's mismatch drifts the differential control voltage (seed 1357 reaches -0.41 mV at the release from power-up), the filter's common mode rises from 468 to 478 mV over the run and the first pump's bias `vbp_cp` drifts by about 1 mV/ns through the measured windows. A seed's offset therefore depends on its own state when the detector starts. From the DC operating point seed 1357 reaches the release at +0.75 mV instead, and its offset moved by 4.9 ps, so no start other than the same supply ramp and hold reproduces the offsets. The time is in the Newton iterations at the clock edges, which neither the start nor the step touches, so the step and tolerance could only cut the points between edges and the iterations per point.

## Fix
The bench keeps its circuit, its stimulus, its 30 seeds at 20 mV over the square root of the fin count, the power-up with three held cycles and the zero of the charge over the two phases. Only the solver settings and the probes' length changed:

- The charge runs take a 100 ps maximum step at a relative tolerance of 2e-4 (4413 iterations for seed 1017 at ff, against 7770). A 150 ps step saved only 3 % more.
- A run started at a control voltage (the ends of the range, and the loop bench's lock point) keeps 1e-4 at the 100 ps step, because 2e-4 moved the offset at the ends by up to 0.29 ps (+51.121 against +50.827 ps at ss).
- The probe of each end stops 0.2 ns after the release, the only time it is read at.
- The settling run takes a relative tolerance of 1e-3 at its 80 ps step (58 s of analysis at tt against 115 s, with the same 233.52 ns).

Results of the pfdcp bench on commit e3d1621 (`signoff sim`, one corner at a time, on a machine shared with other runs at a load average of 12 to 16), against the clean-clone run of commit 2a55141:

| Corner | CPU time (user + sys) | Largest change of a seed's offset | offset_ps | offset_low_ps, offset_high_ps | cm_settle_ns |
|---|---|---|---|---|---|
| tt | 200 s (was 407 s) | 0.100 ps | 18.073 (18.074) | -23.078, +23.002 (-22.993, +23.031) | 233.52 (233.52) |
| ss | 182 s (was 370 s) | 0.069 ps | 15.856 (15.887) | -49.793, +50.884 (-49.762, +50.827) | 666.61 (666.56) |
| ff | 220 s (was 410 s) | 0.082 ps | 16.244 (16.260) | -16.048, +15.692 (-16.050, +15.681) | 76.11 (76.17) |

The old times are the bench's own elapsed time in that run, in which the ngspice runs are single-threaded and follow one another. At ff one seed (1085) collapsed at the 100 ps step and was rerun at 75 ps, which costs about 2 s. The loop bench's lock point moves with the new settings by 0.007 ps at Vd = +0.05 V at tt (+8.865 against +8.872 ps) and by 0.006 ps at +0.045 V at ss (+22.808 against +22.814 ps), and the second pump's moved charge there by less than 0.1 %.

With the planted fault `pump_mirror_slip` applied to a clone of commit ba34ab6, the bench at tt (tclsh, the same load) took 193 s and gave `offset_ps` = 52.8 ps, so the fault still fails `static_phase_mismatch` and no run collapsed.
