# Jitter estimate

import dataclasses
import math
import os
import re

import numpy as np
from scipy import interpolate

from .loop import open_loop_sampled
from .params import ModelError, finite_number

BAND_LOW_HZ = 1e4
BAND_HIGH_HZ = 1e8
BAND_POINTS = 600
WHITE_HZ = 3e8
HARMONIC_REMAINDER = 0.01
RING_OFFSET_HZ = 1e6
SUPPLY_PP_V = 0.010
SUPPLY_HZ = 1e8
RECOVERY_PERIODS = 0.75
KNOT_HALF_PERIODS = 10

# A line's slopes above and below its mean may differ by this share of the
# largest line's gain, and the held ring may drift between its unstepped
# windows by this share of the largest line's step response
LINE_ASYMMETRY = 0.10
LINE_DRIFT = 0.05

# The device breakdown must sum to the bias table's density within this
# share, and this many of its largest devices are printed
DEVICE_TOLERANCE = 0.02
DEVICE_COUNT = 5

# The noise deck's frequency probe must give the sum of the gains times its
# lines' voltages within PROBE_TOLERANCE, and the common-mode df/dI that the
# gains predict, in the oscillator and in the noise deck, must meet the
# oscillator's own within COMMON_TOLERANCE
PROBE_TOLERANCE = 1e-3
COMMON_TOLERANCE = 0.05

SETTINGS = {
    "f0_hz": "f0",
    "vdd_v": "vdd",
    "pushing": "pushing",
    "stages": "stages",
    "node_capacitance_f": "node_capacitance",
    "swing_v": "swing",
    "pump1_on_s": "pump1_on",
    "div2_capacitance_f": "div2_capacitance",
    "div2_slew_v_per_s": "div2_slew",
    "counter_capacitance_f": "counter_capacitance",
    "counter_slew_v_per_s": "counter_slew",
    "line_step_v": "line_step",
    "line_drift_hz": "line_drift",
    "device_hz": "device_frequency",
}

# Settings that may take either sign
SIGNED = ("pushing", "line_drift_hz")

SOURCES = ("ring", "bias", "pump2", "pump1", "divider")

CURRENT_COLUMNS = ("frequency_hz", "current_a2_per_hz")
FREQUENCY_COLUMNS = ("frequency_hz", "frequency_hz2_per_hz")
LINE_COLUMNS = ("line", "volts_v", "dfdv_hz_per_v", "above_hz_per_v", "below_hz_per_v")
PROBE_RUNS = ("oscillator", "deck")


@dataclasses.dataclass(frozen=True)
class Settings:
    f0: float
    vdd: float
    pushing: float
    stages: float
    node_capacitance: float
    swing: float
    pump1_on: float
    div2_capacitance: float
    div2_slew: float
    counter_capacitance: float
    counter_slew: float
    line_step: float
    line_drift: float
    device_frequency: float


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise ModelError(f"{path}: missing") from None
    except OSError as error:
        raise ModelError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not a text file") from None


def parse_settings(path):
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or not value:
            raise ModelError(f"{path} line {number}: expected 'name = value': '{line}'")
        if name not in SETTINGS:
            raise ModelError(f"{path} line {number}: unknown setting {name}")
        if name in values:
            raise ModelError(f"{path} line {number}: {name} is given twice")
        values[name] = finite_number(value, f"{path} line {number}: {name}")
        if name not in SIGNED and values[name] <= 0:
            raise ModelError(f"{path} line {number}: {name} must be positive: '{value}'")
    return values


def read_settings(path):
    values = parse_settings(path)
    missing = [name for name in SETTINGS if name not in values]
    if missing:
        raise ModelError(f"{path}: missing " + ", ".join(missing))
    return Settings(**{SETTINGS[name]: value for name, value in values.items()})


def table_fields(path, columns):
    # Header of column names, then rows of that many fields, with each row's
    # line number
    lines = [line for line in read_text(path).splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ModelError(f"{path}: empty table")
    header = lines[0].split()
    if header != list(columns):
        raise ModelError(f"{path}: header '{' '.join(header)}' is not '{' '.join(columns)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise ModelError(f"{path} row {number}: {len(fields)} fields, expected {len(columns)}")
        rows.append((number, fields))
    return rows


def read_table(path, columns):
    # Header of column names, then rows of finite numbers
    rows = [[finite_number(field, f"{path} row {number}") for field in fields]
            for number, fields in table_fields(path, columns)]
    if len(rows) < 2:
        raise ModelError(f"{path}: needs at least 2 rows, found {len(rows)}")
    return np.array(rows)


def check_spectra(path, frequency, densities):
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequencies must be positive and rising")
    if np.any(densities < 0):
        raise ModelError(f"{path}: a noise density is negative")
    if frequency[0] > BAND_LOW_HZ or frequency[-1] < WHITE_HZ:
        raise ModelError(f"{path}: spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {BAND_LOW_HZ:.3g} to {WHITE_HZ:.3g} Hz")


def read_spectrum(path, columns=CURRENT_COLUMNS):
    table = read_table(path, columns)
    check_spectra(path, table[:, 0], table[:, 1])
    return table[:, 0], table[:, 1]


def read_named_rows(path, columns):
    # Header of column names, then rows of a name and finite numbers
    rows = []
    for number, fields in table_fields(path, columns):
        if not re.fullmatch(r"[A-Za-z_][\w.]*", fields[0]):
            raise ModelError(f"{path} row {number}: '{fields[0]}' is not a name")
        rows.append((fields[0], [finite_number(field, f"{path} row {number}") for field in fields[1:]]))
    if not rows:
        raise ModelError(f"{path}: no rows")
    return rows


@dataclasses.dataclass(frozen=True)
class Lines:
    names: tuple
    volts: np.ndarray
    gain: np.ndarray
    above: np.ndarray
    below: np.ndarray
    asymmetry: float
    drift: float


def read_lines(path, step, drift):
    # The ring's df/dV on each bias line, checked for a linear response
    rows = read_named_rows(path, LINE_COLUMNS)
    names = tuple(name for name, _ in rows)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ModelError(f"{path}: line {repeated[0]} is given twice")
    volts, gain, above, below = np.array([values for _, values in rows]).T
    largest = float(np.max(np.abs(gain)))
    if largest == 0:
        raise ModelError(f"{path}: every gain is zero")
    if np.any(np.abs(gain - (above + below) / 2) > 1e-6 * largest):
        raise ModelError(f"{path}: a line's dfdv is not the mean of its slopes above and below")
    spread = np.abs(above - below) / largest
    worst = int(np.argmax(spread))
    if spread[worst] > LINE_ASYMMETRY:
        raise ModelError(f"{path}: {names[worst]} gives {above[worst]:.4g} Hz/V above and {below[worst]:.4g} Hz/V "
                         f"below, {100 * spread[worst]:.1f} % of the largest gain apart, more than the "
                         f"{100 * LINE_ASYMMETRY:.0f} % of a linear response at a {1e3 * step:.3g} mV step")
    moved = abs(drift) / (largest * step)
    if moved > LINE_DRIFT:
        raise ModelError(f"{path}: the held ring drifts {drift:.4g} Hz between its unstepped windows, "
                         f"{100 * moved:.1f} % of the largest step's response, more than {100 * LINE_DRIFT:.0f} %")
    return Lines(names, volts, gain, above, below, 100 * float(spread[worst]), 100 * moved)


def read_line_noise(path, names):
    table = read_table(path, ("frequency_hz", *names))
    check_spectra(path, table[:, 0], table[:, 1:])
    return table[:, 0], {name: table[:, k + 1] for k, name in enumerate(names)}


def read_probe(path, lines):
    # Common-mode probe current into both diodes and then out of both, in
    # the oscillator and in the noise deck; df/dI from the frequencies, and
    # from the gains times the lines' moves
    rows = read_named_rows(path, ("run", "current_a", "frequency_hz", *lines.names))
    unknown = sorted({name for name, _ in rows} - set(PROBE_RUNS))
    if unknown:
        raise ModelError(f"{path}: unknown run {unknown[0]}")
    runs = {}
    for run in PROBE_RUNS:
        pair = [values for name, values in rows if name == run]
        if len(pair) != 2:
            raise ModelError(f"{path}: {len(pair)} rows of run {run}, expected 2")
        (up, *up_rest), (down, *down_rest) = sorted(pair, reverse=True)
        if not up > 0 or abs(up + down) > 1e-6 * up:
            raise ModelError(f"{path}: run {run} needs one current into the diodes and the same drawn out, "
                             f"not {up:.4g} and {down:.4g} A")
        moved = np.array(up_rest[1:]) - np.array(down_rest[1:])
        runs[run] = ((up_rest[0] - down_rest[0]) / (up - down), float(lines.gain @ moved) / (up - down))
    deck, summed = runs["deck"]
    if abs(deck - summed) > PROBE_TOLERANCE * abs(deck):
        raise ModelError(f"{path}: the noise deck's frequency probe moves {deck:.4g} Hz/A, but the gains of the "
                         f"lines table times its lines' moves give {summed:.4g} Hz/A")
    measured, predicted = runs["oscillator"]
    for value, source in ((predicted, "the gains times the oscillator's line moves give"),
                          (deck, "the noise deck's frequency probe gives")):
        if not abs(value - measured) <= COMMON_TOLERANCE * abs(measured):
            raise ModelError(f"{path}: {source} {value:.4g} Hz/A for the common-mode probe, but the "
                             f"oscillator moves {measured:.4g} Hz/A, more than {100 * COMMON_TOLERANCE:.0f} % apart")
    return {"dfdi_common_hz_per_a": measured,
            "dfdi_common_lines_hz_per_a": predicted,
            "dfdi_common_deck_hz_per_a": deck}


def read_devices(path, frequency, density, at):
    # Each device's density at one offset, against the whole bias table there
    rows = read_named_rows(path, ("device", "frequency_hz2_per_hz"))
    values = np.array([value for _, (value,) in rows])
    if np.any(values < 0):
        raise ModelError(f"{path}: a device density is negative")
    whole = float(log_interpolate(frequency, density, np.array([at]))[0])
    if abs(values.sum() - whole) > DEVICE_TOLERANCE * whole:
        raise ModelError(f"{path}: the devices sum to {values.sum():.4g} Hz^2/Hz, but the bias table "
                         f"gives {whole:.4g} Hz^2/Hz at {at:.4g} Hz")
    order = np.argsort(values)[::-1][:DEVICE_COUNT]
    return [(rows[k][0], 100 * float(values[k]) / whole) for k in order]


def log_interpolate(frequency, density, points):
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, floor))))


def white_and_flicker(frequency, density, points):
    # White level at WHITE_HZ; the excess below it is flicker
    white = float(log_interpolate(frequency, density, np.array([WHITE_HZ]))[0])
    flicker = np.maximum(log_interpolate(frequency, density, points) - white, 0.0)
    flicker[points >= WHITE_HZ] = 0.0
    return white, flicker


@dataclasses.dataclass(frozen=True)
class Isf:
    phases: np.ndarray
    gamma: np.ndarray
    shifts: np.ndarray
    charge: float
    period: float
    residual: float


def fit_isf(crossings, kicks):
    times = crossings[:, 0]
    rising = crossings[:, 1] > 0
    kick_times = kicks[:, 0]
    charges = kicks[:, 1]
    if np.any(np.diff(times) <= 0) or np.any(np.diff(kick_times) <= 0):
        raise ModelError("crossing and kick times must rise")
    if charges[0] == 0 or np.ptp(np.abs(charges)) > 1e-6 * abs(charges[0]):
        raise ModelError("every kick must carry the same non-zero charge, of either sign")

    # Half period from the crossings before the first kick
    before = times[times < kick_times[0]]
    if before.size < 6:
        raise ModelError(f"only {before.size} crossings before the first kick, expected at least 6")
    half = float(np.median(np.diff(before[-6:])))
    start = int(np.nonzero(rising)[0][0])
    index = np.round((times - times[start]) / half)

    # Leave out crossings during a kick and while the amplitude recovers
    since = times[:, None] - kick_times[None, :]
    recovering = np.any((since > -0.1 * half) & (since < RECOVERY_PERIODS * 2 * half), axis=1)
    used = ~recovering & (index >= 0)
    if np.any(rising[used] != (index[used] % 2 == 0)):
        raise ModelError("crossings do not alternate rise and fall at the half period")

    # Fit the ring's slow settling as a spline, an offset for each crossing
    # of the two periods over which the divider's load repeats, and one step
    # a kick
    n = index[used]
    low, high = float(n.min()), float(n.max())
    spans = max(1, int(round((high - low) / KNOT_HALF_PERIODS)))
    knots = np.concatenate([[low] * 3, np.linspace(low, high, spans + 1), [high] * 3])
    smooth = interpolate.BSpline.design_matrix(n, knots, 3).toarray()
    classes = np.column_stack([(n % 4 == c).astype(float) for c in (1, 2, 3)])
    steps = (times[used, None] > kick_times[None, :]).astype(float)
    if np.any(steps.sum(axis=0) < 2) or np.any((1 - steps).sum(axis=0) < 2):
        raise ModelError("a kick has fewer than 2 usable crossings on one side")
    matrix = np.column_stack([smooth, classes, steps])
    scale = np.abs(matrix).max(axis=0)
    scale[scale == 0] = 1.0
    solution, *_ = np.linalg.lstsq(matrix / scale, times[used] - times[start], rcond=None)
    solution = solution / scale
    residual = float(np.sqrt(np.mean((matrix @ solution - (times[used] - times[start])) ** 2)))
    clock = interpolate.BSpline(knots, solution[:smooth.shape[1]], 3)
    offsets = np.concatenate([[0.0], solution[smooth.shape[1]:smooth.shape[1] + 3]])
    shifts = solution[smooth.shape[1] + 3:]
    period = 2 * (clock(high) - clock(low)) / (high - low)

    # Phase of each kick after the rising crossing before it
    rises = np.arange(low, high + 1, 2)
    rise_times = times[start] + clock(rises) + offsets[(rises % 4).astype(int)]
    phases = []
    for k, kick in enumerate(kick_times):
        moved = rise_times + shifts[:k].sum()
        after = int(np.searchsorted(moved, kick))
        if after == 0 or after == moved.size:
            raise ModelError(f"kick {k} at {kick:.6g} s lies outside the fitted crossings")
        phases.append((kick - moved[after - 1]) / (moved[after] - moved[after - 1]))
    phases = np.array(phases)
    gamma = -2 * math.pi * shifts / period / charges
    order = np.argsort(phases)
    return Isf(phases[order], gamma[order], shifts[order], float(abs(charges[0])), period, residual)


def cycle_mean(phases, values):
    # Periodic trapezoid over one cycle
    x = np.concatenate([phases, [phases[0] + 1.0]])
    y = np.concatenate([values, [values[0]]])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def periodic_interpolate(phases, values, points):
    x = np.concatenate([phases - 1.0, phases, phases + 1.0])
    y = np.concatenate([values, values, values])
    return np.interp(points, x, y)


def read_stage(path, top):
    # Spectra must reach the highest harmonic that the ring term reads
    table = read_table(path, ("phase", "frequency_hz", "differential_a2_per_hz", "common_a2_per_hz"))
    phases = np.unique(table[:, 0])
    if phases.size < 4 or np.any(phases < 0) or np.any(phases >= 1):
        raise ModelError(f"{path}: needs at least 4 phases in [0, 1), found {phases.size}")
    spectra = {"differential": [], "common": []}
    for phase in phases:
        rows = table[table[:, 0] == phase]
        frequency = rows[:, 1]
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(rows[:, 2:] < 0):
            raise ModelError(f"{path}: phase {phase:g} has a bad spectrum")
        if frequency[0] > BAND_LOW_HZ:
            raise ModelError(f"{path}: phase {phase:g} starts at {frequency[0]:.3g} Hz, above {BAND_LOW_HZ:.3g} Hz")
        if frequency[-1] < top:
            raise ModelError(f"{path}: phase {phase:g} ends at {frequency[-1]:.3g} Hz, "
                             f"but the ring term needs the noise up to {top:.4g} Hz")
        spectra["differential"].append((frequency, rows[:, 2]))
        spectra["common"].append((frequency, rows[:, 3]))
    return phases, spectra


def fourier(phases, values, k):
    # Coefficient k of a sampled periodic function, by the periodic trapezoid
    x = np.concatenate([phases, [phases[0] + 1.0]])
    y = np.concatenate([values, [values[0]]]) * np.exp(-2j * math.pi * k * x)
    return complex(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def harmonic_count(isf):
    # Fewest harmonics that leave under HARMONIC_REMAINDER of the ISF's power
    # beyond them; the kicks resolve harmonics up to half their count
    total = cycle_mean(isf.phases, isf.gamma ** 2)
    captured = abs(fourier(isf.phases, isf.gamma, 0)) ** 2
    for n in range(1, isf.phases.size // 2 + 1):
        captured += 2 * abs(fourier(isf.phases, isf.gamma, n)) ** 2
        if total - captured < HARMONIC_REMAINDER * total:
            return n
    raise ModelError(f"the ISF keeps {100 * (1 - captured / total):.1f} % of its power beyond harmonic "
                     f"{isf.phases.size // 2}, the highest that {isf.phases.size} kicks resolve")


def stage_amplitude(isf, phases, spectra, points):
    # Noise amplitude at the kicks' phases, one row a frequency
    levels = np.array([log_interpolate(*spectrum, points) for spectrum in spectra])
    return np.array([periodic_interpolate(phases, np.sqrt(levels[:, i]), isf.phases) for i in range(points.size)])


def ring_noise(isf, stages, phases, spectra, frequency):
    # A stage's outputs are the kicked node and the one half a cycle later,
    # so a differential current sees the difference of the two ISFs and a
    # common-mode current their sum. Harmonic k of the ISF times the noise
    # amplitude over the cycle takes the noise at k f0, and the DC term the
    # noise at the offset itself, flicker included. The ISF's power beyond
    # the last harmonic is taken at that harmonic's noise.
    f0 = 1 / isf.period
    lowest = max(spectrum[0][0] for mode in spectra.values() for spectrum in mode)
    if np.min(frequency) < lowest:
        raise ModelError(f"offset {np.min(frequency):.3g} Hz lies below the stage table, which starts at {lowest:.3g} Hz")
    count = harmonic_count(isf)
    later = periodic_interpolate(isf.phases, isf.gamma, (isf.phases + 0.5) % 1.0)
    total = np.zeros_like(frequency)
    for mode, gamma in (("differential", isf.gamma - later), ("common", isf.gamma + later)):
        near = stage_amplitude(isf, phases, spectra[mode], frequency)
        for i in range(frequency.size):
            total[i] += abs(fourier(isf.phases, gamma * near[i], 0)) ** 2
        harmonics = stage_amplitude(isf, phases, spectra[mode], f0 * np.arange(1, count + 1))
        for k in range(1, count + 1):
            total += 2 * abs(fourier(isf.phases, gamma * harmonics[k - 1], k)) ** 2
        last = gamma * harmonics[-1]
        beyond = cycle_mean(isf.phases, last ** 2) - sum(
            (1 if k == 0 else 2) * abs(fourier(isf.phases, last, k)) ** 2 for k in range(count + 1))
        total += max(beyond, 0.0)
    return stages / 2 * total / (2 * math.pi * frequency) ** 2


@dataclasses.dataclass(frozen=True)
class Ring:
    isf: Isf
    harmonics: int
    frequency: np.ndarray
    ssb: np.ndarray


def free_ring(folder, stages, frequency):
    # Free-running ring's single-sideband phase noise from the kick run and
    # the stage's noise table
    path = lambda name: os.path.join(folder, name)
    isf = fit_isf(read_table(path("crossings.txt"), ("time_s", "edge")),
                  read_table(path("kicks.txt"), ("time_s", "charge_c")))
    count = harmonic_count(isf)
    phases, spectra = read_stage(path("stage.txt"), count / isf.period)
    return Ring(isf, count, frequency, ring_noise(isf, stages, phases, spectra, frequency))


def error_transfers(loop, frequency):
    G = open_loop_sampled(loop)
    z = np.exp(1j * 2 * math.pi * frequency * loop.period)
    gain = np.polyval(G.num[0][0], z) / np.polyval(G.den[0][0], z)
    return np.abs(1 / (1 + gain)) ** 2, np.abs(gain / (1 + gain)) ** 2


def reference_phase_from_timing(loop, variance):
    # White edge jitter sampled once a reference period, one-sided up to f_ref / 2
    return 2 * (2 * math.pi * loop.f_ref) ** 2 * variance / loop.f_ref


def edge_variance(white, capacitance, slew, vdd):
    # Noise charge gathered while the edge runs from the rail to mid-supply
    rise = vdd / (2 * slew)
    return white * rise / 2 / (capacitance * slew) ** 2


def jitter_rms_s(frequency, ssb, f0):
    return math.sqrt(2 * np.trapezoid(ssb, frequency)) / (2 * math.pi * f0)


def band():
    return np.logspace(math.log10(BAND_LOW_HZ), math.log10(BAND_HIGH_HZ), BAND_POINTS)


@dataclasses.dataclass(frozen=True)
class Estimate:
    frequency: np.ndarray
    ssb: dict
    rj: dict
    isf: Isf
    settings: Settings
    sj_pp: float
    error_at_supply: float
    harmonics: int
    ring_free: float
    lines: Lines
    line_rj: dict
    common: dict
    devices: list


def estimate(loop, folder):
    path = lambda name: os.path.join(folder, name)
    settings = read_settings(path("settings.txt"))
    frequency = band()
    ring = free_ring(folder, settings.stages, np.append(frequency, RING_OFFSET_HZ))
    bias = read_spectrum(path("bias.txt"), FREQUENCY_COLUMNS)
    bias_alone = read_spectrum(path("bias_alone.txt"), FREQUENCY_COLUMNS)
    lines = read_lines(path("lines.txt"), settings.line_step, settings.line_drift)
    line_frequency, line_noise = read_line_noise(path("bias_lines.txt"), lines.names)
    common = read_probe(path("probe.txt"), lines)
    devices = read_devices(path("bias_devices.txt"), *bias, settings.device_frequency)
    pump1_on = read_spectrum(path("pump1_on.txt"))
    pump1_idle = read_spectrum(path("pump1_idle.txt"))
    div2 = read_spectrum(path("div2.txt"))
    counter = read_spectrum(path("counter.txt"))

    error, closed = error_transfers(loop, frequency)
    ssb = {}

    # Ring stages, high-passed by the loop
    ssb["ring"] = ring.ssb[:-1] * error

    # Bias generator and second pump as the ring's frequency noise through
    # the probe on every bias line; the pump's share is what the generator
    # without it lacks
    total = log_interpolate(*bias, frequency)
    alone = log_interpolate(*bias_alone, frequency)
    for name, density in (("bias", np.minimum(alone, total)), ("pump2", np.maximum(total - alone, 0.0))):
        ssb[name] = density / frequency ** 2 / 2 * error

    # Each line alone, with the second pump, for the breakdown
    line_ssb = {name: gain ** 2 * log_interpolate(line_frequency, line_noise[name], frequency) / frequency ** 2 / 2 * error
                for name, gain in zip(lines.names, lines.gain)}

    # First pump's sinks, on only during their pulses; the probe moves half
    # of icp1 as defined by c_f dVd/dt = icp1
    duty = settings.pump1_on * loop.f_ref
    on_white, on_flicker = white_and_flicker(*pump1_on, frequency)
    idle_white, idle_flicker = white_and_flicker(*pump1_idle, frequency)
    sinks = 4 * (duty * max(on_white - idle_white, 0.0) + duty ** 2 * np.maximum(on_flicker - idle_flicker, 0.0))
    ssb["pump1"] = loop.n ** 2 * closed * (2 * math.pi / loop.icp1) ** 2 * sinks / 2

    # Dividers' edges, referred to the reference and low-passed by the loop
    variance = 0.0
    for spectrum, capacitance, slew in ((div2, settings.div2_capacitance, settings.div2_slew),
                                        (counter, settings.counter_capacitance, settings.counter_slew)):
        white, _ = white_and_flicker(*spectrum, frequency)
        variance += edge_variance(white, capacitance, slew, settings.vdd)
    ssb["divider"] = loop.n ** 2 * closed * reference_phase_from_timing(loop, variance) / 2

    ssb["total"] = sum(ssb[name] for name in SOURCES)
    rj = {name: jitter_rms_s(frequency, ssb[name], settings.f0) for name in ssb}

    # Supply sinusoid through the pushing, then the loop's error transfer
    at_supply, _ = error_transfers(loop, np.array([SUPPLY_HZ]))
    deviation = abs(settings.pushing) * (SUPPLY_PP_V / 2) / settings.vdd * settings.f0
    phase = deviation / SUPPLY_HZ * math.sqrt(float(at_supply[0]))
    sj_pp = 2 * phase / (2 * math.pi * settings.f0)
    line_rj = {name: jitter_rms_s(frequency, density, settings.f0) for name, density in line_ssb.items()}
    return Estimate(frequency, ssb, rj, ring.isf, settings, sj_pp, math.sqrt(float(at_supply[0])),
                    ring.harmonics, float(ring.ssb[-1]), lines, line_rj, common, devices)


def decibels(value):
    if not value > 0:
        raise ModelError(f"phase noise {value:g} is not positive")
    return 10 * math.log10(value)


def figures(result):
    isf = result.isf
    settings = result.settings
    swing_charge = settings.node_capacitance * settings.swing
    amplitude_charge = swing_charge / 2
    values = {"rj_ps": result.rj["total"] * 1e12}
    for name in SOURCES:
        values[f"rj_{name}_ps"] = result.rj[name] * 1e12
    for name, gain in zip(result.lines.names, result.lines.gain):
        values[f"rj_line_{name}_ps"] = result.line_rj[name] * 1e12
        values[f"dfdv_{name}_hz_per_v"] = float(gain)
    values["line_asymmetry_pct"] = result.lines.asymmetry
    values["line_drift_pct"] = result.lines.drift
    values.update(result.common)
    for device, share in result.devices:
        name = re.sub(r"\W", "_", device)
        values[f"share_{name}_pct"] = share
    values["ring_free_l1mhz_dbc"] = decibels(result.ring_free)
    values["ring_harmonics"] = float(result.harmonics)
    values["sj_pp_ps"] = result.sj_pp * 1e12
    values["sj_error_transfer"] = result.error_at_supply
    values["isf_rms"] = math.sqrt(cycle_mean(isf.phases, isf.gamma ** 2)) * amplitude_charge
    values["isf_dc"] = cycle_mean(isf.phases, isf.gamma) * amplitude_charge
    values["isf_rms_rad_per_fc"] = math.sqrt(cycle_mean(isf.phases, isf.gamma ** 2)) * 1e-15
    values["isf_dc_rad_per_fc"] = cycle_mean(isf.phases, isf.gamma) * 1e-15
    values["kick_swing_pct"] = 100 * abs(isf.charge) / swing_charge
    values["kick_phase_max_rad"] = float(np.max(np.abs(isf.gamma * isf.charge)))
    values["kick_fit_residual_fs"] = isf.residual * 1e15
    values["kicks"] = float(isf.phases.size)
    values["ring_period_ps"] = isf.period * 1e12
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return values


def write_phase_noise(result, path):
    names = ["total", *SOURCES]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("# Generated by python3 -m model jitter: single-sideband phase noise at the output, 1/Hz\n")
        handle.write("frequency_hz " + " ".join(names) + "\n")
        for i, frequency in enumerate(result.frequency):
            handle.write(f"{frequency:.6e} " + " ".join(f"{result.ssb[name][i]:.6e}" for name in names) + "\n")


def write_isf(result, path):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("# Generated by python3 -m model jitter: phase shift per unit charge at the kicked node\n")
        handle.write("phase gamma_rad_per_c shift_s\n")
        for phase, gamma, shift in zip(result.isf.phases, result.isf.gamma, result.isf.shifts):
            handle.write(f"{phase:.6f} {gamma:.6e} {shift:.6e}\n")


def write_figures(values, path):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("# Generated by python3 -m model jitter: estimate, not a measurement\n")
        for name, value in values.items():
            handle.write(f"{name} = {value:.6g}\n")
