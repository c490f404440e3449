"""Plots for the datasheet, from the logs of one sign-off run.

    build/venv/bin/python3 scripts/plots.py RUN_DIR OUT_DIR "RUN NAME"

RUN_DIR is a sign-off run's spec folder (build/signoff/quasip/spec). Writes
tuning.png (the vco bench's bands at each corner), lock_tt_n18.png (the
loop's offsets at tt, N = 18, against the model started from the same
offset and frequency) and power_by_block.png (each block's supply power in
every loop bench run). RUN NAME is put on every plot.
"""

import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.params import read_loop  # noqa: E402
from model.step import cycle_offsets  # noqa: E402

POINT = re.compile(r"^vco band (\d) vd ([+-]\d+\.\d+) V: (\d+\.\d+) GHz")
START = re.compile(r"^loop start: frequency error ([+-]\d+\.\d+) MHz from N f_ref")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
LOOP_RUN = re.compile(r"^(tt|ss|ff)_ndiv_(\d+)$")

CORNERS = {"tt": "0.70 V, 25 C", "ss": "0.665 V, 125 C", "ff": "0.735 V, -40 C"}
BANDS = range(8)
MARKERS = "osD^v<>p"
WINDOW = 20

# Blocks of the loop bench's power figures, in the order drawn
BLOCKS = {
    "vco": "oscillator, bias, start-up (vco)",
    "pump2": "second pump (pump2)",
    "pump1": "first pump (pump1)",
    "lpf": "filter (lpf)",
    "pfd": "detector (pfd)",
    "div2": "ring divider (div2)",
    "tspc_div": "counter (tspc_div)",
    "outbuf": "output buffer, load (outbuf)",
}


class PlotError(Exception):
    pass


def log_lines(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return path.read_text().splitlines()


def tuning_points(log):
    # The last run of each band and control voltage
    points = {}
    for line in log_lines(log):
        match = POINT.match(line)
        if match:
            band, vd, frequency = int(match[1]), float(match[2]), float(match[3])
            points[(band, vd)] = frequency
    if not points:
        raise PlotError(f"no oscillator point in {log}")
    return points


def tuning_curves(log):
    # Every band must be there with the same control voltages, at least three
    points = tuning_points(log)
    curves = {band: sorted((vd, f) for (b, vd), f in points.items() if b == band) for band in BANDS}
    missing = [str(band) for band, curve in curves.items() if not curve]
    if missing:
        raise PlotError(f"{log}: no point of band {', '.join(missing)}")
    controls = {band: [vd for vd, _ in curve] for band, curve in curves.items()}
    if len(controls[0]) < 3:
        raise PlotError(f"{log}: band 0 has {len(controls[0])} points, fewer than 3")
    for band in BANDS:
        if controls[band] != controls[0]:
            raise PlotError(f"{log}: band {band} has control voltages {controls[band]}, band 0 {controls[0]}")
    return curves


def spread_labels(values, gap):
    # Move label heights apart by at least gap, keeping their mean
    order = sorted(range(len(values)), key=lambda index: values[index])
    placed = [values[index] for index in order]
    for _ in range(len(placed)):
        for index in range(1, len(placed)):
            if placed[index] - placed[index - 1] < gap:
                middle = (placed[index] + placed[index - 1]) / 2
                placed[index - 1], placed[index] = middle - gap / 2, middle + gap / 2
    result = [0.0] * len(values)
    for index, value in zip(order, placed):
        result[index] = value
    return result


def plot_tuning(run, out, name):
    corners = {corner: tuning_curves(run / "vco" / corner / "command.log") for corner in CORNERS}
    figure, axes = plt.subplots(1, 3, figsize=(10, 4.2), sharey=True)
    colours = plt.get_cmap("tab10").colors
    top = max(f for curves in corners.values() for curve in curves.values() for _, f in curve)
    for axis, (corner, curves) in zip(axes, corners.items()):
        for band, curve in curves.items():
            axis.plot([vd for vd, _ in curve], [f for _, f in curve], marker=MARKERS[band], markersize=4,
                      color=colours[band], label=f"band {band}")
        axis.axhspan(2.5, 4.5, color="0.9", zorder=0, label="2.5 to 4.5 GHz")
        axis.grid(True, linewidth=0.3)
        axis.set_title(f"{corner} ({CORNERS[corner]})", fontsize=10)
        axis.set_xlabel("Vd = vcp - vcn (V)")

        # Band numbers beside the curves' right ends
        ends = [curve[-1] for curve in curves.values()]
        heights = spread_labels([f for _, f in ends], 0.045 * top)
        right = ends[0][0]
        for band, height in zip(curves, heights):
            axis.annotate(str(band), (right, ends[band][1]), xytext=(right + 0.012, height), fontsize=7,
                          color=colours[band], va="center",
                          arrowprops={"arrowstyle": "-", "color": colours[band], "linewidth": 0.5})
        axis.set_xlim(axis.get_xlim()[0], right + 0.035)
    axes[0].set_ylabel("ring frequency (GHz)")
    axes[0].set_ylim(0, math.ceil(top + 0.5))
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=9, fontsize=8, frameon=False)
    figure.suptitle(f"Tuning curves of every band, schematic, vco bench\n{name}", fontsize=10)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    path = out / "tuning.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


def plot_lock(run, out, name):
    folder = run / "loop" / "tt_ndiv_18"
    offsets = [float(line) for line in log_lines(folder / "loop_offsets.txt") if line.strip()]
    if len(offsets) < WINDOW:
        raise PlotError(f"{folder / 'loop_offsets.txt'}: {len(offsets)} offsets, fewer than the {WINDOW}-cycle window")
    lines = log_lines(folder / "command.log")
    starts = [float(m[1]) for m in map(START.match, lines) if m]
    if not starts:
        raise PlotError(f"no start frequency in {folder / 'command.log'}")

    # The model from the transistors' first offset and the last probe's frequency
    loop = read_loop(folder / "loop_model.txt")
    frequency_error = starts[-1] * 1e6
    modelled = cycle_offsets(loop, offsets[0], frequency_error, len(offsets))

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    cycles = range(1, len(offsets) + 1)
    axis.plot(cycles, [o * 1e12 for o in offsets], marker="o", markersize=3, label="schematic, loop bench")
    axis.plot(cycles, [o * 1e12 for o in modelled], label="model, same start")
    axis.axvspan(len(offsets) - WINDOW + 0.5, len(offsets) + 0.5, color="0.9", zorder=0, label="lock window")
    axis.grid(True, linewidth=0.3)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("feedback - reference (ps)")
    axis.set_title(f"Lock at tt, N = 18\n{name}", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    path = out / "lock_tt_n18.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


def run_figures(log):
    # Every figure of a bench's log, the last value of each
    figures = {}
    for line in log_lines(log):
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise PlotError(f"{log}: figure {match[1]} is \"{match[2]}\", not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{log}: figure {match[1]} is {match[2]}")
            figures[match[1]] = value
    return figures


def block_powers(log):
    # Each block's power in uW and the whole supply's in mW, or None for a run without any
    figures = run_figures(log)
    present = [block for block in BLOCKS if f"power_{block}_uw" in figures]
    if not present:
        return None
    missing = [block for block in BLOCKS if block not in present]
    if missing:
        raise PlotError(f"{log}: no power figure of {', '.join(missing)}")
    if "power_mw" not in figures:
        raise PlotError(f"{log}: block powers but no power_mw")
    return {block: figures[f"power_{block}_uw"] for block in BLOCKS}, figures["power_mw"]


def loop_runs(run):
    # Loop bench runs by corner and N, tt at N = 18 first; tt at N = 18 must have its powers
    folder = run / "loop"
    names = sorted((path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else [])
    points = []
    for folder_name in names:
        match = LOOP_RUN.match(folder_name)
        if not match:
            raise PlotError(f"{folder / folder_name}: not a loop run folder (CORNER_ndiv_N)")
        points.append((match[1], int(match[2])))
    if ("tt", 18) not in points:
        raise PlotError(f"no loop run at tt, N = 18 in {folder}")
    points.sort(key=lambda point: (point != ("tt", 18), list(CORNERS).index(point[0]), -point[1]))
    runs = []
    for corner, ndiv in points:
        log = folder / f"{corner}_ndiv_{ndiv}" / "command.log"
        powers = block_powers(log)
        if powers is None:
            if (corner, ndiv) == ("tt", 18):
                raise PlotError(f"{log}: no power figures")
            print(f"plots: {log} has no power figures, so {corner}, N = {ndiv} is left out of the power plot")
            continue
        runs.append((f"{corner}, N = {ndiv}", *powers))
    return runs


def plot_power(run, out, name):
    runs = loop_runs(run)
    size = 1.6 + 0.1 * len(runs) + len(BLOCKS) * (0.15 + 0.11 * len(runs))
    figure, axis = plt.subplots(figsize=(7.2, size))
    height = 0.8 / len(runs)
    rows = range(len(BLOCKS))
    for index, (label, powers, total) in enumerate(runs):
        places = [row + (index - (len(runs) - 1) / 2) * height for row in rows]
        values = [powers[block] for block in BLOCKS]
        blocks_mw = sum(values) / 1e3
        bars = axis.barh(places, values, height=height * 0.92,
                         label=f"{label}: blocks {blocks_mw:.2f} mW, supply {total:.2f} mW")
        axis.bar_label(bars, labels=[f"{value:.0f}" if value >= 1000 else f"{value:.3g}" for value in values],
                       fontsize=6, padding=2)
    axis.set_xscale("log")
    low = min(powers[block] for _, powers, _ in runs for block in BLOCKS)
    high = max(powers[block] for _, powers, _ in runs for block in BLOCKS)
    axis.set_xlim(10 ** math.floor(math.log10(max(low, 1e-3)) - 0.3), high * 4)
    axis.set_yticks(list(rows), [BLOCKS[block] for block in BLOCKS], fontsize=8)
    axis.invert_yaxis()
    axis.grid(True, axis="x", which="major", linewidth=0.3)
    axis.set_axisbelow(True)
    axis.set_xlabel("supply power over the lock window (µW, log scale)")
    axis.set_title(f"Power by block in acquisition, bias filters bypassed, schematic, loop bench\n{name}",
                   fontsize=9)
    figure.legend(*axis.get_legend_handles_labels(), loc="lower center", ncol=2, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, (0.15 + 0.1 * ((len(runs) + 1) // 2)) / size, 1, 1))
    path = out / "power_by_block.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


def main(arguments):
    if len(arguments) != 3:
        sys.exit('usage: plots.py RUN_DIR OUT_DIR "RUN NAME"')
    run, out, name = pathlib.Path(arguments[0]), pathlib.Path(arguments[1]), arguments[2]
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_tuning(run, out, name)
        plot_lock(run, out, name)
        plot_power(run, out, name)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
