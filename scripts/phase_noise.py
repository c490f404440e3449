"""Phase noise by source, from the model bench's jitter folder.

    build/venv/bin/python3 scripts/phase_noise.py RUN_DIR OUT_PNG "RUN NAME"

RUN_DIR is the model bench's run folder at one corner; its jitter/ folder
holds phase_noise.txt, written by python3 -m model jitter. RUN NAME is put
on the plot.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "total": "total",
    "ring": "ring stages",
    "bias": "bias generator, six lines",
    "pump2": "second pump",
    "pump1": "first pump",
    "divider": "dividers",
}


def read_noise(path):
    if not path.is_file():
        sys.exit(f"phase_noise: missing {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    names = lines[0].split()
    if names[0] != "frequency_hz" or "total" not in names:
        sys.exit(f"phase_noise: {path} has no frequency and total columns")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        sys.exit(f"phase_noise: {path} has a line that is not numbers")
    if table.ndim != 2 or table.shape[1] != len(names) or table.shape[0] < 2:
        sys.exit(f"phase_noise: {path} is not a full table")
    return names, table


def read_figures(path):
    figures = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            name, equals, value = line.partition("=")
            if equals:
                figures[name.strip()] = value.strip()
    return figures


def main(arguments):
    if len(arguments) != 3:
        sys.exit('usage: phase_noise.py RUN_DIR OUT_PNG "RUN NAME"')
    run, out, name = pathlib.Path(arguments[0]), pathlib.Path(arguments[1]), arguments[2]
    print(f"phase_noise: reading {run / 'jitter' / 'phase_noise.txt'}")
    names, table = read_noise(run / "jitter" / "phase_noise.txt")
    figures = read_figures(run / "jitter" / "figures.txt")

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    frequency = table[:, 0]
    for index, column in enumerate(names[1:], start=1):
        level = 10 * np.log10(np.maximum(table[:, index], 1e-30))
        label = LABELS.get(column, column)
        key = "rj_ps" if column == "total" else f"rj_{column}_ps"
        if key in figures:
            label += f", {float(figures[key]):.2f} ps"
        axis.semilogx(frequency, level, label=label,
                      linewidth=2.0 if column == "total" else 1.2, color="black" if column == "total" else None)
    axis.set_ylim(max(-200, axis.get_ylim()[0]), axis.get_ylim()[1])
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Output phase noise at 4.5 GHz by source (model estimate)\n{name}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"phase_noise: wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
