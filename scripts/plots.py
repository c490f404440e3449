"""Plots for the datasheet, from the logs of one sign-off run.

    build/venv/bin/python3 scripts/plots.py RUN_DIR OUT_DIR

RUN_DIR is a sign-off run's spec folder (build/signoff/quasip/spec). Writes
tuning.png (the vco bench's bands at each corner) and lock_tt_n18.png (the
loop's offsets at tt, N = 18, against the model started from the same
offset and frequency). Every figure names the run it comes from.
"""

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


def log_lines(path):
    if not path.is_file():
        sys.exit(f"plots: missing {path}")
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
        sys.exit(f"plots: no oscillator point in {log}")
    return points


def plot_tuning(run, out):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, ("tt", "ss", "ff")):
        points = tuning_points(run / "vco" / corner / "command.log")
        for band in sorted({band for band, _ in points}):
            curve = sorted((vd, f) for (b, vd), f in points.items() if b == band)
            axis.plot([vd for vd, _ in curve], [f for _, f in curve], marker="o", markersize=3,
                      label=f"band {band}")
        axis.axhspan(2.5, 4.5, color="0.9", zorder=0)
        axis.set_title(f"{corner}, schematic, vco bench")
        axis.set_xlabel("Vd (V)")
    axes[0].set_ylabel("frequency (GHz)")
    axes[2].legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "tuning.png", dpi=80)


def plot_lock(run, out):
    folder = run / "loop" / "tt_ndiv_18"
    offsets = [float(line) for line in log_lines(folder / "loop_offsets.txt") if line.strip()]
    lines = log_lines(folder / "command.log")
    starts = [float(m[1]) for m in map(START.match, lines) if m]
    if not starts:
        sys.exit(f"plots: no start frequency in {folder / 'command.log'}")

    # The model from the transistors' first offset and the last probe's frequency
    loop = read_loop(folder / "loop_model.txt")
    frequency_error = starts[-1] * 1e6
    modelled = cycle_offsets(loop, offsets[0], frequency_error, len(offsets))

    figure, axis = plt.subplots(figsize=(6, 3.2))
    cycles = range(1, len(offsets) + 1)
    axis.plot(cycles, [o * 1e12 for o in offsets], marker="o", markersize=3, label="schematic, loop bench")
    axis.plot(cycles, [o * 1e12 for o in modelled], label="model, same start")
    axis.axvspan(len(offsets) - 19.5, len(offsets) + 0.5, color="0.9", zorder=0, label="lock window")
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("feedback - reference (ps)")
    axis.set_title("Lock at tt, N = 18")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "lock_tt_n18.png", dpi=80)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: plots.py RUN_DIR OUT_DIR")
    run, out = map(pathlib.Path, arguments)
    out.mkdir(parents=True, exist_ok=True)
    plot_tuning(run, out)
    plot_lock(run, out)


if __name__ == "__main__":
    main(sys.argv[1:])
