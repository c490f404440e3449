#!/usr/bin/env python3
# Band search on a crossing's band table

import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import band_tables  # noqa: E402

LOGIC = ROOT / "benches" / "logic"
RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("fb_counter", "gray_sync", "band_search", "lock_detect", "sequencer", "duty_sar", "quasip_ctrl")]
POINT_LINE = re.compile(r"^vco band (\d) vd ([+-]\d\.\d+) V: (\S+) GHz", re.M)
WINDOW = 64

# Midway targets run at N = 14 with the reference moved, as in the logic
# bench's midway cases; the two ends of the range run at 250 MHz
MIDWAY_N = 14
END_TARGETS = [("2.5 GHz, N = 10", 2.5e9, 10), ("4.5 GHz, N = 18", 4.5e9, 18)]


class SearchError(Exception):
    pass


def read_table(path):
    # Band table of one oscillator log: each band at -0.12, 0 and +0.12 V, in Hz
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SearchError(f"{path}: no log") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SearchError(f"{path}: cannot read: {error}") from None

    # Refuse a point printed twice or a frequency that is not a number,
    # which the table's own reader would pass over
    seen = {}
    for match in POINT_LINE.finditer(text):
        band, vd, value = int(match[1]), round(float(match[2]), 3), match[3]
        if not re.match(r"^\d+\.\d+$", value):
            raise SearchError(f"{path}: band {band} at {vd:+.3f} V reads {value!r} GHz")
        if (band, vd) in seen and seen[(band, vd)] != value:
            raise SearchError(f"{path}: band {band} at {vd:+.3f} V is printed twice, {seen[(band, vd)]} and {value} GHz")
        seen[(band, vd)] = value
    try:
        table = band_tables.vco_bands(text, path)
    except band_tables.TableError as error:
        raise SearchError(str(error)) from None
    for band, points in table.items():
        if not all(math.isfinite(value) and value > 0 for value in points):
            raise SearchError(f"{path}: band {band} has a frequency that is not above zero")
    return table


def targets(table):
    # Label, frequency and N of every target
    result = []
    for band in range(7):
        middle = math.sqrt(table[band][1] * table[band + 1][1])
        result.append((f"midway {band}-{band + 1}", middle, MIDWAY_N))
    return result + END_TARGETS


def holds(table, band, target):
    # Whether the band's control range reaches the target
    return min(table[band]) <= target <= max(table[band])


def exact_count(table, band, target):
    return WINDOW * table[band][1] / target


def write_inputs(folder, name, table, source):
    # The band table in the record's band lines, and its header for the test bench
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"# Band table of {name} from {source}; do not edit.",
             "# band CROSSING BAND F_LOW F_CENTRE F_HIGH: Hz at -0.12, 0 and +0.12 V of differential control"]
    for band in range(8):
        low, mid, high = table[band]
        lines.append(f"band {name} {band} {low:.6g} {mid:.6g} {high:.6g}")
    (folder / "band-table.txt").write_text("\n".join(lines) + "\n", encoding="utf-8")
    (folder / "bands.svh").write_text(band_tables.search_header(name, table, source), encoding="utf-8")


def compile_bench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SearchError(f"missing tool: {tool}")
    image = folder.resolve() / "logic_tb.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-s", "logic_tb", "-o", str(image),
               *map(str, RTL), str(LOGIC / "loop_model.sv"), str(LOGIC / "logic_tb.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SearchError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return image


def parse_search(text, target):
    # Windows and outcome of one search case; any other line is refused
    windows = []
    outcome = None
    checks = []
    done = None
    for number, line in enumerate(text.splitlines(), start=1):
        if match := re.match(r"^info search window band (\d) count (\d+)$", line):
            windows.append((int(match[1]), int(match[2])))
        elif match := re.match(r"^info search kept band (\d) for (\S+) Hz$", line):
            outcome = ("kept", int(match[1]), float(match[2]))
        elif match := re.match(r"^info search search_fail for (\S+) Hz$", line):
            outcome = ("search_fail", None, float(match[1]))
        elif match := re.match(r"^check search (\S+) (pass|fail) (.*)$", line):
            checks.append((match[1], match[2], match[3]))
        elif match := re.match(r"^case search done failures (\d+)$", line):
            done = int(match[1])
        elif re.match(r"^\S+\.sv:\d+: \$finish called at \d+ ", line):
            continue
        elif line.strip():
            raise SearchError(f"line {number}: unparsed: {line!r}")
    if done is None:
        raise SearchError("the case did not finish")
    if not checks:
        raise SearchError("the case made no checks")
    failed = [f"{what}: {detail}" for what, verdict, detail in checks if verdict == "fail"]
    if failed or done:
        raise SearchError(f"failed checks: {'; '.join(failed) or done}")
    if outcome is None:
        raise SearchError("no kept band and no search_fail")
    if abs(outcome[2] - target) > 1e-5 * target:
        raise SearchError(f"the run searched for {outcome[2]:.6g} Hz, not {target:.6g} Hz")
    if not windows:
        raise SearchError("no counting window")
    return {"outcome": outcome[0], "band": outcome[1], "windows": windows}


def search(folder, name, log, source):
    # Every target through the logic's search on one crossing's table
    table = read_table(log)
    write_inputs(folder, name, table, source)
    image = compile_bench(folder)
    results = []
    for label, target, ndiv in targets(table):
        slug = re.sub(r"\W+", "_", label).strip("_")
        command = ["vvp", "-n", str(image), "+case=search", "+corner=0", f"+n={ndiv}", f"+target={target:.9g}"]
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        (folder / f"{slug}.log").write_text(done.stdout + done.stderr, encoding="utf-8")
        if done.returncode != 0:
            raise SearchError(f"{label}: vvp exited with {done.returncode}, see {folder / slug}.log")
        try:
            result = parse_search(done.stdout + done.stderr, target)
        except SearchError as error:
            raise SearchError(f"{label}: {error}, see {folder / slug}.log") from None
        found = result["outcome"] == "kept" and holds(table, result["band"], target)
        result.update(label=label, target=target, ndiv=ndiv, found=found)
        windows = ", ".join(f"band {band} {count}" for band, count in result["windows"])
        state = f"kept band {result['band']}" if result["outcome"] == "kept" else "search_fail"
        print(f"crossings: search at {name} for {label} ({target / 1e9:.4f} GHz): {windows}; {state}, "
              f"{'found' if found else 'missed'}")
        results.append(result)
    return table, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="The logic's band search on the band table of one oscillator log")
    parser.add_argument("log", help="the oscillator bench's log")
    parser.add_argument("folder", help="folder for the table, the test bench and its logs")
    parser.add_argument("--name", required=True, help="name of the table, such as the crossing")
    arguments = parser.parse_args(argv)
    try:
        _, results = search(pathlib.Path(arguments.folder), arguments.name, arguments.log, arguments.log)
    except SearchError as error:
        print(f"crossing_search.py: {error}", file=sys.stderr)
        return 1
    missed = [result["label"] for result in results if not result["found"]]
    print(f"crossings: {len(results) - len(missed)} of {len(results)} targets found"
          + (f", missed {', '.join(missed)}" if missed else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
