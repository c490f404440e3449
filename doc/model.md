# Loop model

The loop model in `model/` describes the Quasip loop in the phase domain, with every parameter taken from the transistor benches at one corner. The first pump charges the filter capacitors, so Vd = vcp - vcn integrates the phase error. The second pump moves current between the mirror diodes of the bias generator, so the output frequency steps for as long as the pump pulse lasts. That step is the proportional path, and it takes the place of a filter resistor. With Δφ the phase error at the reference in radians, the pumps act on average with Δφ/2π of their current, and the loop gain from reference phase to feedback phase is

    G(s) = wn^2 (1 + s tz) / s^2
    wn^2 = kv icp1 / (n c_f)
    tz   = dfdi icp2 c_f / (kv icp1)
    zeta = wn tz / 2

The closed loop H = G / (1 + G) runs from reference phase to feedback phase, and the output's own is n H.

## Parameters

A parameter file holds one `name = value` line for each item below, in SI units, with optional `#` comments. The examples in `tests/cases/model/` are illustrative values, not bench results.

| Name | Meaning | Unit |
|---|---|---|
| `n` | Divider ratio (a whole number) | |
| `f_ref_hz` | Reference frequency | Hz |
| `c_f` | Filter capacitance on each side | F |
| `icp1_a` | First pump's differential current, so that c_f dVd/dt = icp1 while `up` is high | A |
| `icp2_a` | Second pump's current, moved from the slow mirror diode to the fast one while `up` is high | A |
| `kv_hz_per_v` | df/dVd of the output at the operating point | Hz/V |
| `kv_low_hz_per_v` | df/dVd at the low end of the control range | Hz/V |
| `kv_high_hz_per_v` | df/dVd at the high end of the control range | Hz/V |
| `dfdi_hz_per_a` | Output frequency step per ampere of second-pump current | Hz/A |
| `offset_s` | Optional. Static phase offset that the pumps' own leak needs at the operating point, from the pump bench (fb late is positive); 0 when left out | s |
| `balance2_s` | Optional. Phase at which the second pump moves no current between the diodes beyond its idle current; the loop bench takes it so that the model's second pump moves, at `offset_s`, what the pump bench measured there; 0 when left out | s |

Every value must be positive and finite. A missing, repeated or unknown name, or a value that is not a number, stops the command with a one-line message that names the file, the line and the item.

## Sampling

The phase detector acts once per reference period, so the model uses the exact discrete-time form of the loop rather than the continuous G(s). Each pump pulse is much shorter than the period and is treated as an impulse at its reference edge, which is first seen at the next edge:

    G(z) = T sum over m >= 1 of g(mT) z^-m,   g(t) = wn^2 (t + tz)
         = wn^2 T ((T + tz) z - tz) / (z - 1)^2

This form was chosen over a zero-order hold or a half-period delay because it needs no fitted delay and because the `step` command reduces to this loop for small steps, so the bandwidth and the step response describe one model. The unit tests check that agreement to 1e-4 of the step. H is evaluated on the unit circle up to half the reference frequency, and a loop with a pole on or outside the unit circle is refused.

The sampling adds phase lag to the proportional path only, so it raises both peaking and the -3 dB frequency. For the `tt_n18` example (zeta = 1.0, wn = 2.2e7 rad/s) the model gives 8.69 MHz and 1.25 dB as a continuous loop and 9.71 MHz and 1.30 dB with the sampling. Note that the bandwidth rises by about 12 % at this aim, while peaking moves by only 0.05 dB.

## Setting up

The model needs Python 3.11 with the pinned packages in `model/requirements.txt`:

    python3 -m venv venv
    venv/bin/pip install -r model/requirements.txt

Run the commands from the project root with that interpreter, and run the tests with `make model-test PYTHON=venv/bin/python3`. The tests fail at import when a package is missing.

## Commands

| Command | Prints |
|---|---|
| `python3 -m model bandwidth PARAMS` | `f3db_mhz`, `peaking_db`, `zeta`, `wn_rad_s`, `tz_s`, then the lowest and highest -3 dB frequency and the largest peaking over the three Kv values (`f3db_low_mhz`, `f3db_high_mhz`, `peaking_worst_db`) |
| `python3 -m model step PARAMS --phase-ps P --freq-hz F --cycles K` | The offset fb - ref at reference edges 1 to K, one `k offset_ps` pair a line |
| `python3 -m model compare PARAMS OFFSETS --phase-ps P --freq-hz F` | `step_error_pct`, the largest difference between the transistor loop's offsets and the model's over every cycle of OFFSETS, in percent of abs(P) |
| `python3 -m model design PARAMS...` | zeta, bandwidth and peaking of each file, then the scale factors of the pump currents that meet the bandwidth window at every file, and the figures after scaling |

Every command exits with status 1 and a one-line message on a refused input or a result that is not finite, and with status 2 on a usage error. The -3 dB frequency is where |H| falls to 1/sqrt(2), and peaking is 0 dB when |H| never exceeds 1.

The `bandwidth` command on `tests/cases/model/tt_n18.params` gives these figures from the model:

| Figure | Value |
|---|---|
| `f3db_mhz` | 9.71085 |
| `peaking_db` | 1.29639 |
| `zeta` | 1 |
| `wn_rad_s` | 2.2e+07 |
| `tz_s` | 9.09091e-08 |
| `f3db_low_mhz` | 8.96171 |
| `f3db_high_mhz` | 10.0968 |
| `peaking_worst_db` | 1.5044 |

## Step response

The `step` command runs the loop cycle by cycle as the circuit acts. In each reference cycle the pump is on from the earlier of the two edges to the later one, so the pulse lasts the offset's magnitude. During the pulse Vd ramps at icp1 / c_f and the frequency steps by dfdi icp2, and the output phase is integrated over the whole period. The feedback edge is taken as launched before its own pulse can move it, because the divider's delay exceeds a short pulse. A pulse therefore moves the following edges.

A positive P means that the feedback edge is late, so the detector pumps up and the frequency rises. Cycle 1 is the first reference edge after the step, and its offset is exactly P. A positive F means that the oscillator runs fast, and it is held in Vd at the start (Vd = F / kv), so the integrating path must remove it. For the `tt_n18` example, `--phase-ps 100 --freq-hz 20e6` gives offsets of 100.000, 64.005, 33.832, 8.688 and -12.117 ps at cycles 1 to 5. The model refuses a step that moves an offset beyond one reference period, because the tri-state detector then slips a cycle.

## Comparison with the transistor loop

OFFSETS holds the transistor loop's offsets fb - ref, one value in seconds a line, with cycle 1 first. Lines that begin with `#` are skipped. The command refuses a file with no values, with fewer than 10, with a line that is not a number, or with a value of a reference period or more (usually picoseconds written as seconds). P and F must be the step that the transistor bench applied, and P must not be zero.

Note that a phase step alone says little about the integrating path when zeta is near 1, because the proportional path sets most of its response. On the `tt_n18` example with P = 100 ps and F = 0, a factor of 2 in kv, icp1 or c_f moves `step_error_pct` by only 7 to 12, which is within the specification's agreement limit of 20 %. The same factor moves it by 30 to 34 when the step also carries F = 20 MHz, and a factor of 2 in dfdi or icp2 moves it by 23 to 28 on the phase step alone. Apply a frequency step as well as a phase step when you want the comparison to check kv.

## Scaling the pumps

The `design` command reads several corners (for example tt, ss and ff at n = 10 and 18) and looks for one factor on icp1 and one on icp2, common to every file, that give:

- zeta of at least 0.95 at every file and each of its three Kv values,
- every -3 dB frequency between 6.25 and 12.5 MHz, centred in ratio on 8.8 MHz,
- peaking of at most 1.5 dB.

It starts from the least zeta that meets the first condition and raises it in steps of 0.05 up to 2.0 until the bandwidths fit. Only icp1 / c_f and icp2 shape the loop, so the command prints `c_f_scale = 1`, and you can scale c_f and icp1 together to trade area for current. When no factors fit, the command prints the closest setting, states plainly that none fit and exits with status 1. This is a design aid, and its figures are not sign-off figures.

For the three examples `tt_n18`, `tt_n10` and `ff_n18`, the model gives `icp1_scale = 0.498889` and `icp2_scale = 0.968512`, which put the worst zeta at 0.950 (`ff_n18` at its high Kv) and the bandwidths between 8.10 and 9.56 MHz.

## Limits

The model is linear in its parameters and takes kv, dfdi and both pump currents as constant over a step, so a step that moves the operating point far along the tuning curve needs parameters from that point. It gives no jitter or noise figure. Pump mismatch and the detector's reset pulse are not modelled. A leak of the filter at the operating point is, through `offset_s`: the model then drains the filter by the current that the pumps cancel with that offset (offset_s icp1 / T) and settles to it. The second pump's own balance is, through `balance2_s`: the model adds icp2 balance2_s / T less to the current that it moves, so in lock the ring sits df/dI icp2 (offset_s - balance2_s) / T below its open-loop frequency. Any other static phase error of the transistor loop adds to `step_error_pct`, at 1 for each percent of P.
