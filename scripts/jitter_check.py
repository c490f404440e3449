# Transient check of the ring's phase noise

import argparse
import math
import os
import sys

import numpy as np
from scipy import interpolate

OFFSET_HZ = 1e6
MIN_PERIODS = 100
LAGS = 5
KNOT_PERIODS = 25
PATTERN_PERIODS = 10
STAGES = 4
AGREEMENT_DB = 1.0
SPREAD_TRIALS = 200
SPREAD_SEED = 1
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class CheckError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise CheckError(f"{path}: missing") from None
    except OSError as error:
        raise CheckError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CheckError(f"{path}: not a text file") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: '{text}' is not finite")
    return value


def read_table(path, columns):
    lines = [(index, line) for index, line in enumerate(read_text(path).splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise CheckError(f"{path}: empty table")
    header = lines[0][1].split()
    if header != list(columns):
        raise CheckError(f"{path} line {lines[0][0]}: header '{' '.join(header)}' is not '{' '.join(columns)}'")
    rows = []
    for index, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(columns):
            raise CheckError(f"{path} line {index}: {len(fields)} fields, expected {len(columns)}")
        rows.append([number(field, f"{path} line {index}") for field in fields])
    if not rows:
        raise CheckError(f"{path}: a header and no rows")
    return np.array(rows)


# Crossings and the variance growth

def read_crossings(path):
    table = read_table(path, ("time_s", "edge"))
    times, edges = table[:, 0], table[:, 1]
    if np.any((edges != 1) & (edges != -1)):
        raise CheckError(f"{path}: an edge is neither 1 (rise) nor -1 (fall)")
    if np.any(np.diff(times) <= 0):
        raise CheckError(f"{path}: crossing times do not rise")
    if np.any(edges[1:] == edges[:-1]):
        raise CheckError(f"{path}: rises and falls do not alternate")
    return times, edges


def rises_after(times, edges, settle, path="crossings"):
    rises = times[(edges > 0) & (times > settle)]
    if rises.size < MIN_PERIODS + 1:
        raise CheckError(f"{path}: {rises.size} rising crossings after {settle:.3g} s, "
                         f"at least {MIN_PERIODS + 1} are needed")
    return rises


def trend_basis(count, pattern):
    # Slow settling as a cubic spline over the period index, and an offset
    # for each period of the divider's repeating load
    index = np.arange(count, dtype=float)
    spans = max(1, int(round(count / KNOT_PERIODS)))
    low, high = 0.0, float(count - 1)
    knots = np.concatenate([[low] * 3, np.linspace(low, high, spans + 1), [high] * 3])
    columns = [interpolate.BSpline.design_matrix(index, knots, 3).toarray()]
    if pattern > 1:
        classes = np.arange(count) % pattern
        columns.append(np.column_stack([(classes == c).astype(float) for c in range(1, pattern)]))
    basis, _ = np.linalg.qr(np.column_stack(columns))
    return basis


def growth_fit(periods, basis, lags):
    # Residual periods, and the time deviation as their running sum
    residual = periods - basis @ (basis.T @ periods)
    deviation = np.concatenate([[0.0], np.cumsum(residual)])

    # Mean square of the deviation's growth over k periods, and what white
    # period noise of unit variance would give after the same fit removed
    # its share of it
    sums = np.vstack([np.zeros(basis.shape[1]), np.cumsum(basis, axis=0)])
    growth = []
    expected = []
    for k in range(1, lags + 1):
        growth.append(float(np.mean((deviation[k:] - deviation[:-k]) ** 2)))
        removed = sums[k:] - sums[:-k]
        expected.append(k - float(np.mean(np.sum(removed ** 2, axis=1))))
    growth = np.array(growth)
    expected = np.array(expected)

    # Straight line in the expected growth; the intercept takes the part of
    # a crossing's error that does not accumulate (amplitude recovery,
    # interpolation), and the weights follow the spread of each mean square
    weights = np.sqrt(1.0 / np.arange(1, lags + 1) ** 3)
    matrix = np.column_stack([expected, np.ones(lags)]) * weights[:, None]
    (slope, intercept), *_ = np.linalg.lstsq(matrix, growth * weights, rcond=None)
    return float(slope), float(intercept), residual, growth, expected


def spread_db(count, basis, slope, intercept, lags, trials=SPREAD_TRIALS):
    # Standard deviation of the fitted level over synthetic runs of the same
    # length, white periods and a non-accumulating error of the fitted size
    if slope <= 0:
        return float("nan")
    generator = np.random.default_rng(SPREAD_SEED)
    error = math.sqrt(max(intercept, 0.0) / 2)
    levels = []
    for _ in range(trials):
        periods = (generator.standard_normal(count) * math.sqrt(slope)
                   + np.diff(generator.standard_normal(count + 1) * error))
        fitted = growth_fit(periods, basis, lags)[0]
        levels.append(10 * math.log10(max(fitted, 1e-6 * slope) / slope))
    return float(np.std(levels))


def variance_growth(rises, pattern=PATTERN_PERIODS, lags=LAGS):
    periods = np.diff(rises)
    count = periods.size
    if count < MIN_PERIODS:
        raise CheckError(f"{count} periods, at least {MIN_PERIODS} are needed")
    median = float(np.median(periods))
    if np.any(np.abs(periods - median) > 0.5 * median):
        worst = float(periods[np.argmax(np.abs(periods - median))])
        raise CheckError(f"a period of {worst:.4g} s is more than half off the median {median:.4g} s: "
                         "a crossing is missing or extra")

    basis = trend_basis(count, pattern)
    slope, intercept, residual, growth, expected = growth_fit(periods, basis, lags)
    period = float(np.mean(periods))
    return {
        "periods": count,
        "period_s": period,
        "f0_hz": 1.0 / period,
        "diffusion_s": slope / period,
        "intercept_s2": intercept,
        "spread_db": spread_db(count, basis, slope, intercept, lags),
        "period_jitter_s": float(np.sqrt(np.mean(residual ** 2))),
        "pattern_s": float(np.ptp(basis @ (basis.T @ periods) - np.mean(periods))),
        "growth": growth,
        "expected": expected,
    }


def phase_noise_dbc_hz(diffusion, f0, offset=OFFSET_HZ):
    # White FM: a time deviation with variance c t gives L(f) = f0^2 c / f^2
    if diffusion <= 0:
        raise CheckError(f"the time deviation does not grow (c = {diffusion:.3g} s), so L has no value")
    return 10 * math.log10(f0 ** 2 * diffusion / offset ** 2)


def measure(path, settle, pattern=PATTERN_PERIODS, offset=OFFSET_HZ):
    times, edges = read_crossings(path)
    rises = rises_after(times, edges, settle, path)
    try:
        result = variance_growth(rises, pattern)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None
    if result["diffusion_s"] > 0:
        result["l_dbc_hz"] = phase_noise_dbc_hz(result["diffusion_s"], result["f0_hz"], offset)
    return result


# Stage noise densities

def read_stage(path):
    table = read_table(path, ("phase", "frequency_hz", "differential_a2_per_hz", "common_a2_per_hz"))
    phases = np.unique(table[:, 0])
    if phases.size < 4 or np.any(phases < 0) or np.any(phases >= 1):
        raise CheckError(f"{path}: needs at least 4 phases in [0, 1), found {phases.size}")
    frequency = table[table[:, 0] == phases[0], 1]
    for phase in phases:
        rows = table[table[:, 0] == phase]
        if rows.shape[0] != frequency.size or np.any(rows[:, 1] != frequency):
            raise CheckError(f"{path}: phase {phase:g} has another sweep than phase {phases[0]:g}")
        if np.any(rows[:, 2:] <= 0):
            raise CheckError(f"{path}: phase {phase:g} has a density that is not positive")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CheckError(f"{path}: frequencies must be positive and rising")
    return phases, frequency, table


def stage_density(path, frequency):
    phases, sweep, table = read_stage(path)
    if not sweep[0] <= frequency <= sweep[-1]:
        raise CheckError(f"{path}: {frequency:.4g} Hz lies outside the sweep, "
                         f"{sweep[0]:.4g} to {sweep[-1]:.4g} Hz")
    densities = {}
    for column, name in ((2, "differential"), (3, "common")):
        values = []
        for phase in phases:
            rows = table[table[:, 0] == phase]
            values.append(math.exp(np.interp(math.log(frequency), np.log(rows[:, 1]), np.log(rows[:, column]))))
        densities[name] = float(np.mean(values))
    return densities


def injected(density, frequency, spacing):
    # Samples joined by straight lines roll off as sinc^4 of frequency times spacing
    if spacing <= 0:
        return np.full_like(frequency, density)
    return density * np.sinc(frequency * spacing) ** 4


def write_flat_stage(source, path, differential, common, spacing=0.0):
    phases, frequency, _ = read_stage(source)
    across = injected(differential, frequency, spacing)
    both = injected(common, frequency, spacing)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("# Generated by scripts/jitter_check.py: stage noise currents as injected by the "
                     f"transient check, flat but for the roll-off of samples {spacing:.4g} s apart, "
                     f"on the sweep of {source}, A^2/Hz\n")
        handle.write("phase frequency_hz differential_a2_per_hz common_a2_per_hz\n")
        for phase in phases:
            for value, first, second in zip(frequency, across, both):
                handle.write(f"{phase:.10g} {value:.10g} {first:.10g} {second:.10g}\n")


# Seeded noise sources

def pwl(name, plus, minus, times, values):
    pairs = [f"{time:.9g} {value:.6e}" for time, value in zip(times, values)]
    lines = [f"{name} {plus} {minus} pwl("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def write_sources(path, seed, differential, common, spacing, stop, stages=STAGES):
    # Samples of white noise joined by straight lines have a one-sided
    # density of 2 sigma^2 spacing below about a tenth of the sample rate
    if differential < 0 or common < 0 or spacing <= 0 or stop <= spacing:
        raise CheckError("densities must not be negative, and the spacing must be positive and below the stop time")
    count = int(math.ceil(stop / spacing)) + 1
    times = np.arange(count) * spacing
    generator = np.random.default_rng(seed)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"* Generated by scripts/jitter_check.py: white noise currents, seed {seed}, "
                     f"differential {differential:.4g} and common-mode {common:.4g} A^2/Hz, "
                     f"samples {spacing:.4g} s apart\n")
        for stage in range(stages):
            plus, minus = f"ph{stage}p", f"ph{stage}n"
            across = generator.standard_normal(count) * math.sqrt(differential / (2 * spacing))
            both = generator.standard_normal(count) * math.sqrt(common / (2 * spacing))
            handle.write(pwl(f"inoise_d{stage}", minus, plus, times, across))
            handle.write(pwl(f"inoise_p{stage}", "0", plus, times, both))
            handle.write(pwl(f"inoise_n{stage}", "0", minus, times, both))


# Result page

def read_results(path):
    values = {}
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or not value:
            raise CheckError(f"{path} line {index}: expected 'name = value': '{line}'")
        values[name] = value
    return values


def result_number(values, name, path):
    if name not in values:
        raise CheckError(f"{path}: no {name}")
    return number(values[name], f"{path}: {name}")


def decibels(value):
    return 10 * math.log10(value)


def write_report(folder, out):
    path = os.path.join(folder, "results.txt")
    values = read_results(path)
    get = lambda name: result_number(values, name, path)
    for name in ("corner", "commit", "seeds", "model"):
        if name not in values:
            raise CheckError(f"{path}: no {name}")
    seeds = values["seeds"].split()
    if not seeds:
        raise CheckError(f"{path}: no seeds listed")
    runs = [{name: get(f"{name}_seed{seed}") for name in
             ("l_dbc_hz", "spread_db", "diffusion_s", "periods", "cpu_s", "f0_hz")} for seed in seeds]
    floor = {name: get(f"{name}_floor") for name in ("diffusion_s", "periods", "cpu_s", "f0_hz")}
    model = values["model"]
    shown = os.path.relpath(os.path.abspath(folder), ROOT)
    if shown.startswith(".."):
        shown = os.path.abspath(folder)

    lines = [
        "# Transient check of the ring's phase-noise estimate",
        "",
        "Generated by `make jitter-check` (bench_jitter_check in benches/jitter_check.tcl, page written by "
        f"scripts/jitter_check.py from `{shown}/results.txt`). Do not edit this page by hand.",
        "",
        "The ring term of the jitter estimate comes from the model, which weights each stage's `.noise` "
        "current by the impulse sensitivity fitted to small charge kicks. This check finds the same "
        "quantity by a transient that shares none of those assumptions. The free-running ring runs in "
        "the deck of the kick run (bias generator, start-up, idle second pump, divider, output buffer, "
        "tap dummies and counter, with the control held through its filter) with seeded white noise "
        "currents at every stage: one between outp and outn and one common-mode current into both "
        "outputs, all independent. The zero crossings of ph0p - ph0n then wander as a random walk. "
        "After the divider's ten-period load pattern and the slow settling are fitted out of the "
        "periods, the growth of the crossings' variance with the interval gives the diffusion "
        "constant c, and L(f) = f0^2 c / f^2 single-sideband for this white FM noise. The model is given "
        "the same densities at every phase of the stage's cycle, together with the impulse sensitivity "
        "of a kick run at the same operating point.",
        "",
        "Every figure on this page comes from the schematic (exported leaves with 0.15 fF on every net) "
        f"at {values['corner']}, or from the model fed with it. The run was made on commit {values['commit']}.",
        "",
        "## Operating point and injected noise",
        "",
        "| Quantity | Value |",
        "|---|---|",
        f"| Band | {int(get('band'))} |",
        f"| Control voltage vcp - vcn | {get('vd_v') * 1e3:+.1f} mV |",
        f"| f0 with the sources at zero | {floor['f0_hz'] / 1e9:.4f} GHz |",
        f"| Differential current, each stage | {get('differential_a2_per_hz'):.3e} A^2/Hz |",
        f"| Common-mode current into each output, each stage | {get('common_a2_per_hz'):.3e} A^2/Hz |",
        f"| Noise sample spacing | {get('spacing_s') * 1e12:.2f} ps |",
        f"| Maximum time step | {get('step_s') * 1e12:.3f} ps |",
        f"| Settling before the crossings are used | {get('settle_s') * 1e9:.1f} ns |",
        "",
        "The densities are the mean over the eight phases of the stage's own `.noise` run at "
        f"{get('density_hz') / 1e9:.2f} GHz, at the bias points of the kick run. White noise near f0 "
        "is what the ring converts to phase noise. The real density is injected, not a multiple, "
        "because a larger one would leave the small-noise regime that the impulse sensitivity assumes. "
        "Samples joined by straight lines give a density that falls as sinc^4 of frequency times "
        "spacing, which is 0.99 at f0, and the model's table carries the same roll-off.",
    ]
    if int(get("search_failed")):
        lines += ["", "The control logic's band search found no band for "
                  f"{get('target_hz') / 1e9:.2f} GHz at this corner, so the check runs in the visited band "
                  "whose count lies nearest 64, as the model bench does."]

    lines += ["", "## Results", "",
              "| Run | Periods | L(1 MHz) (dBc/Hz) | Spread (dB) | c (s) | CPU time (s) |",
              "|---|---|---|---|---|---|"]
    for seed, run in zip(seeds, runs):
        lines.append(f"| Transient, seed {seed} | {int(run['periods'])} | {run['l_dbc_hz']:.1f} | "
                     f"{run['spread_db']:.1f} | {run['diffusion_s']:.3e} | {run['cpu_s']:.0f} |")
    if floor["diffusion_s"] > 0:
        floor_text = f"{decibels(floor['f0_hz'] ** 2 * floor['diffusion_s'] / OFFSET_HZ ** 2):.1f}"
    else:
        floor_text = "no growth"
    lines.append(f"| Transient, sources at zero | {int(floor['periods'])} | {floor_text} | | "
                 f"{floor['diffusion_s']:.3e} | {floor['cpu_s']:.0f} |")
    if model == "ok":
        lines.append(f"| Model, same injected noise | | {get('model_l_dbc_hz'):.1f} | | | |")
    else:
        lines.append("| Model, same injected noise | | failed | | | |")

    mean = decibels(np.mean([10 ** (run["l_dbc_hz"] / 10) for run in runs]))
    spread = math.sqrt(sum(run["spread_db"] ** 2 for run in runs)) / len(runs)
    lines += ["", f"The transients use seeds {' and '.join(seeds)}, and the CPU time is that of ngspice "
              "alone. The spread is the standard deviation of the fitted level over "
              f"{SPREAD_TRIALS} synthetic runs of the same length with white period noise of the fitted "
              "size, so it is the statistical uncertainty of one seed. "
              f"The mean of the seeds is {mean:.1f} dBc/Hz, with a spread of about {spread:.1f} dB. "
              "The row with the sources at zero is the floor of the method, which is what it reads from "
              "the ring's deterministic pattern, its settling and the time step."]
    if model == "ok":
        difference = round(mean - get("model_l_dbc_hz"), 1) + 0.0
        verdict = "within" if abs(difference) <= AGREEMENT_DB else "outside"
        lines += ["", f"The transient lies {difference:+.1f} dB from the model "
                  f"({int(get('model_harmonics'))} harmonics of the impulse sensitivity), {verdict} the "
                  f"{AGREEMENT_DB:.0f} dB to which the two methods must agree."]
        if verdict == "outside":
            lines += ["", "The two methods differ by more than they must. The cause is given in the design "
                      "note on the transient check of the ring's phase noise."]
    else:
        lines += ["", f"The model's figure for the same noise could not be computed ({model}), so the "
                  "check is not complete."]
    with open(out, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


# Command line

def print_value(name, value):
    if not math.isfinite(value):
        raise CheckError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run_density(arguments):
    for name, value in stage_density(arguments.stage, arguments.frequency).items():
        print_value(f"{name}_a2_per_hz", value)


def run_flat_stage(arguments):
    write_flat_stage(arguments.stage, arguments.out, arguments.differential, arguments.common,
                     arguments.spacing)


def run_sources(arguments):
    write_sources(arguments.out, arguments.seed, arguments.differential, arguments.common,
                  arguments.spacing, arguments.stop)


def run_measure(arguments):
    result = measure(arguments.crossings, arguments.settle, arguments.pattern, arguments.offset_hz)
    for name in ("periods", "f0_hz", "diffusion_s", "intercept_s2", "period_jitter_s", "pattern_s"):
        print_value(name, result[name])
    if math.isfinite(result["spread_db"]):
        print_value("spread_db", result["spread_db"])
    if "l_dbc_hz" in result:
        print_value("l_dbc_hz", result["l_dbc_hz"])
    for k, (growth, expected) in enumerate(zip(result["growth"], result["expected"]), start=1):
        print(f"# lag {k}: mean square growth {growth:.4e} s^2, expected share {expected:.4f}")


def run_report(arguments):
    write_report(arguments.folder, arguments.out)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"jitter_check: {self.prog}: {message}\n")


def parser():
    top = Parser(prog="jitter_check.py", description="Transient check of the ring's phase noise")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    density = commands.add_parser("density", help="phase-averaged stage noise at one frequency")
    density.add_argument("stage")
    density.add_argument("--frequency", type=float, required=True)
    density.set_defaults(run=run_density)

    flat = commands.add_parser("flat-stage", help="stage table with flat densities")
    flat.add_argument("stage")
    flat.add_argument("out")
    flat.add_argument("--differential", type=float, required=True)
    flat.add_argument("--common", type=float, required=True)
    flat.add_argument("--spacing", type=float, default=0.0)
    flat.set_defaults(run=run_flat_stage)

    sources = commands.add_parser("sources", help="seeded PWL noise currents for the ring")
    sources.add_argument("out")
    sources.add_argument("--seed", type=int, required=True)
    sources.add_argument("--differential", type=float, required=True)
    sources.add_argument("--common", type=float, required=True)
    sources.add_argument("--spacing", type=float, required=True)
    sources.add_argument("--stop", type=float, required=True)
    sources.set_defaults(run=run_sources)

    growth = commands.add_parser("measure", help="phase noise from the growth of the crossing variance")
    growth.add_argument("crossings")
    growth.add_argument("--settle", type=float, required=True)
    growth.add_argument("--pattern", type=int, default=PATTERN_PERIODS)
    growth.add_argument("--offset-hz", type=float, default=OFFSET_HZ)
    growth.set_defaults(run=run_measure)

    report = commands.add_parser("report", help="write the result page")
    report.add_argument("folder")
    report.add_argument("out")
    report.set_defaults(run=run_report)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except CheckError as error:
        print(f"jitter_check: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
