#!/usr/bin/env python3
# Crossing runs report

import argparse
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossing_search  # noqa: E402

CONFIG = ROOT / "signoff" / "quasip.toml"
RUNS = ROOT / "build" / "crossings"
OUTPUT = ROOT / "doc" / "crossings.md"
LOG_NAME = "run.log"

# Each crossing is a corner's transistors with some of its settings moved
# to the other end of the specification's ranges
CROSSINGS = [
    ("ss_cold", "ss", {"temp": -40}),
    ("ff_hot", "ff", {"temp": 125, "vdd": 0.665}),
    ("ss_rc_low", "ss", {"cscale": 0.8, "rscale": 0.8}),
    ("ff_rc_high", "ff", {"cscale": 1.2, "rscale": 1.2}),
]
SETTINGS = {"vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "cscale": "SIGNOFF_CSCALE", "rscale": "SIGNOFF_RSCALE"}

# Blocks, each with its shortest bench. A block bench prints failures, the
# count of its own checks that failed, and exits 1 when that is not zero.
BENCHES = [
    ("div2", "div2_block", "block"),
    ("tspc_div", "tspc_div_sweep", "block"),
    ("outbuf", "outbuf_block", "block"),
    ("pfd", "pfd_block", "block"),
    ("cp", "cp_block", "block"),
    ("pumps and detector without mismatch", "pumps", "rows"),
    ("oscillator with its bias generator and start-up", "vco", "rows"),
    ("filter with the pumps and detector", "pfdcp", "rows"),
]

# The loop bench at the two crossings whose passives move a band's centre
# away from the end of the range that it must reach
LOOP_RUNS = [("ss_rc_low", 10), ("ff_rc_high", 18)]

# Largest ratio of adjacent band centres. With one count of sampling error
# the nearer of two bands keeps a target between them within 64 +- 7 for
# steps up to about 1.21.
STEP_LIMIT = 1.20

# Figures that the page reads besides the rows' own
PAGE_FIGURES = {"vco": ["centre_low_ghz", "centre_high_ghz", "largest_step"]}

STEP_LINE = re.compile(r"^vco largest step between band centres at \w+: (\S+), band (\d) to band (\d)$")
SETTLE_LINES = [
    re.compile(r"^loop: the offset stays within \d+ ps of its final mean from cycle (\d+)$"),
    re.compile(r"^loop: no settling cycle, because (.*)$"),
    re.compile(r"^loop: no offset in the judging window, so no settling cycle$"),
]
SEARCH_FAIL = re.compile(r"^the logic's band search found no band for (\S+) GHz: (.*)$")

# Heading and description of each bench's section
SECTIONS = {
    "div2_block": ("Divide-by-2",
                   "The divider runs on the ring's own waveform at band 0 (Vd = -0.12 V) and band 7 (+0.12 V), "
                   "then from a sinusoid behind 1 kohm at 0.15 and 0.35 V of swing from 1 to 12 GHz, then with its "
                   "inputs held apart and equal. Its checks are that it divides on the ring, that the output "
                   "buffer on the ring stays low before enable, that it divides at every step from 2 to 7 GHz at "
                   "both swings, and that it gives at most one output edge with its inputs held. ring_low_ghz and "
                   "ring_high_ghz are the slowest and fastest ring frequencies at which it divided, the driven "
                   "figures bound the unbroken range around 2 to 7 GHz at each swing, and the held figures count "
                   "output edges."),
    "tspc_div_sweep": ("Counter",
                       "The counter is clocked from state 0 at 0.75, 3.5, 5, 7 and 9 GHz with every select in one "
                       "run. Its check is that every select settles to its ratio within 3 output periods at every "
                       "step up to 3.5 GHz, the counter's top input frequency. top_ghz is the highest step up to "
                       "which every select divides at every step, and 0 where the 0.75 GHz step fails. The "
                       "start-state runs of `tspc_div_block`, all 32 states at every select, run at the corners "
                       "only."),
    "outbuf_block": ("Output buffer",
                     "The buffer is driven behind 1 kohm at 2, 4.5 and 7 GHz at 0.15 and 0.35 V of swing, with "
                     "enable low, high and low again. Its checks are that both outputs stay below a tenth of the "
                     "supply while disabled and that clkp follows the input while enabled. held_max_v is the "
                     "highest disabled output over the six cases and following_cases the number of cases that "
                     "followed."),
    "pfd_block": ("Detector",
                  "The detector runs with the feedback at 200 MHz (slow) and 300 MHz (fast) against the 250 MHz "
                  "reference, with the pumps, filter and bias generator behind it. Its checks are that the net "
                  "output, up less dn over their sum, takes the sign of the frequency error, that chop changes at "
                  "every reset pulse, and that up and dn stay below a tenth of the supply while disabled."),
    "cp_block": ("Charge pump",
                 "The first pump's up and dn currents and its static phase offset are taken at bands 1 and 5 with "
                 "the control held at -0.17, -0.12, 0, +0.12 and +0.17 V. Its check is that every up and dn "
                 "current is above zero, so that each pulse moves the control its own way. The current change "
                 "from the zero point, the mismatch and the worst offset carry no limit of their own, and the "
                 "offset at the ends of the control range is judged as the static_phase_range row of `pumps`."),
    "pumps": ("Pumps and detector without mismatch",
              "The detector, both pumps, the filter and the bias generator without mismatch give both pump "
              "currents and the nominal static phase offset at Vd = 0 and at both ends of the control range."),
    "vco": ("Oscillator with its bias generator and start-up",
            "The ring with its bias generator, start-up cell, idle second pump and real loads runs at every band "
            "with Vd = -0.12, 0 and +0.12 V, after a cold start from the supply ramp. largest_step is the largest "
            "ratio of a band's centre to the centre of the band below, at zero control."),
    "pfdcp": ("Filter with the pumps and detector",
              "The detector, both pumps, the filter and the bias generator give the common mode's settling from "
              "power-up and the static phase offset over 30 mismatch seeds."),
}

RUNNER_LINE = re.compile(r"^== (\w+) ?(.*)$")
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class CrossingError(Exception):
    pass


def read_config(path):
    # Join the configuration and its includes, which are relative to the project's root
    path = pathlib.Path(path)
    root = path.resolve().parent.parent
    try:
        config = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise CrossingError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: not TOML: {error}") from None
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = root / include
        try:
            extra = tomllib.loads(part.read_text(encoding="utf-8"))
        except OSError as error:
            raise CrossingError(f"{part}: cannot read: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise CrossingError(f"{part}: not TOML: {error}") from None
        for key, value in extra.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            else:
                config.setdefault(key, value)

    # Corners by name, with their supply, temperature and passive scales
    corners = {}
    for corner in config.get("corner", []):
        try:
            params = corner.get("params", {})
            corners[corner["name"]] = {"vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                                       "cscale": float(params["cscale"]), "rscale": float(params["rscale"])}
        except (KeyError, TypeError, ValueError) as error:
            raise CrossingError(f"{path}: corner {corner.get('name', '?')} lacks {error}") from None
    if not corners:
        raise CrossingError(f"{path}: no [[corner]]")

    # Specification rows of the benches run here, and every row's limits by name
    names = {bench for _, bench, _ in BENCHES}
    rows = []
    limits = {}
    for spec in config.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if "name" in spec and ("min" in spec or "max" in spec):
            limits[spec["name"]] = {"name": spec["name"], "min": spec.get("min"), "max": spec.get("max"),
                                    "unit": spec.get("unit", "")}
        if bench not in names:
            continue
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"{path}: row {spec.get('name')} has no limit")
        for corner in spec.get("corners", []):
            if corner not in corners:
                raise CrossingError(f"{path}: row {spec['name']} names an unknown corner {corner}")
        rows.append({"name": spec["name"], "bench": bench, "figure": figure, "min": spec.get("min"),
                     "max": spec.get("max"), "unit": spec.get("unit", ""), "corners": spec.get("corners", []),
                     "stretch": bool(spec.get("stretch", False))})
    return corners, rows, limits


def row_limit(limits, name):
    if name not in limits:
        raise CrossingError(f"the configuration has no row {name}, whose limit the page holds its figure to")
    return limits[name]


def crossing_table(corners, crossings=CROSSINGS):
    # Supply, temperature and passive scales of each crossing
    table = []
    for name, corner, moved in crossings:
        if corner not in corners:
            raise CrossingError(f"crossing {name} takes the transistors of {corner}, which the configuration lacks")
        values = dict(corners[corner])
        values.update(moved)
        settings = [f"SIGNOFF_CORNER={corner}"] + [f"{SETTINGS[key]}={value}" for key, value in moved.items()]
        table.append({"name": name, "corner": corner, "settings": settings, **values})
    return table


def judged_at(row, crossing, corners):
    # A row restricted to some corners is judged where the passives sit as at one of them
    if not row["corners"]:
        return True
    return any(corners[corner]["cscale"] == crossing["cscale"] and corners[corner]["rscale"] == crossing["rscale"]
               for corner in row["corners"])


def meets(row, value):
    if row["min"] is not None and value < row["min"]:
        return False
    if row["max"] is not None and value > row["max"]:
        return False
    return True


def parse_log(path, crossing, bench):
    # Runner lines, figures and the bench's last error from one run's log
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        return {"status": "missing", "reason": "no log"}
    except (OSError, UnicodeDecodeError) as error:
        return {"status": "garbled", "reason": f"cannot read the log: {error}"}

    runner = {}
    figures = {}
    lines = text.splitlines()
    error = ""
    step = None
    settle = None
    for index, line in enumerate(lines):
        match = STEP_LINE.match(line)
        if match:
            if step is not None:
                return {"status": "garbled", "reason": f"line {index + 1}: a second largest step line"}
            if not NUMBER.match(match[1]):
                return {"status": "garbled", "reason": f"line {index + 1}: largest step {match[1]!r} is not a number"}
            step = (float(match[1]), int(match[2]), int(match[3]))
            continue
        for pattern in SETTLE_LINES:
            match = pattern.match(line)
            if match:
                if settle is not None:
                    return {"status": "garbled", "reason": f"line {index + 1}: a second settling line"}
                settle = line.removeprefix("loop: ")
                break
        match = RUNNER_LINE.match(line)
        if match:
            key, value = match.groups()
            if key in runner:
                return {"status": "garbled", "reason": f"line {index + 1}: a second '== {key}' line"}
            runner[key] = value.strip()
            continue
        match = FIGURE_LINE.match(line)
        if match:
            name, value = match.groups()
            if not NUMBER.match(value.strip()) or not math.isfinite(float(value)):
                return {"status": "garbled", "reason": f"line {index + 1}: figure {name} is not a number: {value!r}"}
            if name in figures:
                return {"status": "garbled", "reason": f"line {index + 1}: figure {name} printed twice"}
            figures[name] = (float(value), value.strip())
            continue
        if line.startswith("    while executing") and index > 0 and not error:
            error = lines[index - 1].strip()

    # Check the runner's own lines
    for key in ("crossing", "bench", "exit", "cpu_s"):
        if key not in runner:
            return {"status": "garbled", "reason": f"no '== {key}' line"}
    if runner["crossing"] != crossing or runner["bench"] != bench:
        return {"status": "garbled", "reason": f"the log is of {runner['bench']} at {runner['crossing']}"}
    if not re.match(r"^-?\d+$", runner["exit"]):
        return {"status": "garbled", "reason": f"exit status {runner['exit']!r} is not a number"}
    if not NUMBER.match(runner["cpu_s"]):
        return {"status": "garbled", "reason": f"CPU time {runner['cpu_s']!r} is not a number"}
    return {"status": "parsed", "exit": int(runner["exit"]), "cpu_s": float(runner["cpu_s"]),
            "figures": figures, "error": error, "settings": runner.get("settings", "").split(),
            "step": step, "settle": settle}


def judge_run(run, kind, required):
    # Whether the bench ran to the end and the block works
    if run["status"] != "parsed":
        return run
    absent = [name for name in required if name not in run["figures"]]
    exit_status = run["exit"]
    if absent:
        reason = run["error"] or f"exit status {exit_status}"
        return dict(run, status="stopped", reason=f"stopped before it printed {', '.join(absent)}: {reason}")
    if kind == "block":
        failures = run["figures"]["failures"][0]
        if failures == 0 and exit_status == 0:
            return dict(run, status="ran", works=True)
        if failures > 0 and exit_status == 1:
            return dict(run, status="ran", works=False)
        return dict(run, status="stopped", reason=f"exit status {exit_status} with failures = {failures:g}")
    if exit_status != 0:
        return dict(run, status="stopped", reason=f"exit status {exit_status} after its last figure")
    return dict(run, status="ran", works=True)


def judge_step(run):
    # The largest step's log line must name the step that the figure gives
    if run["step"] is None:
        return dict(run, status="stopped", reason="no largest step line")
    step, lower, upper = run["step"]
    figure = run["figures"]["largest_step"][0]
    if upper != lower + 1 or abs(step - figure) > 1e-4 * figure:
        return dict(run, status="garbled",
                    reason=f"the largest step line gives {step:g} from band {lower} to {upper}, the figure {figure:g}")
    return run


def read_runs(folder, corners, rows, crossings, benches):
    # Every expected run, read and judged
    results = {}
    for crossing in crossings:
        for block, bench, kind in benches:
            required = ["failures"] if kind == "block" else []
            required += [row["figure"] for row in rows if row["bench"] == bench]
            required += [name for name in PAGE_FIGURES.get(bench, []) if name not in required]
            path = folder / crossing["name"] / bench / LOG_NAME
            run = judge_run(parse_log(path, crossing["name"], bench), kind, required)
            if bench == "vco" and run["status"] == "ran":
                run = judge_step(run)
            misses = []
            if run["status"] == "ran":
                for row in rows:
                    if row["bench"] == bench and judged_at(row, crossing, corners) \
                            and not meets(row, run["figures"][row["figure"]][0]):
                        misses.append(row["name"])
            run["misses"] = misses
            results[(crossing["name"], bench)] = run
            state = run["status"] if run["status"] != "ran" else ("works" if run["works"] else "fails")
            detail = f", misses {', '.join(misses)}" if misses else ""
            detail += f": {run['reason']}" if "reason" in run else ""
            print(f"crossings: {bench} at {crossing['name']}: {state}{detail}")
    return results


def read_searches(folder, crossings, results):
    # The logic's search on each crossing's band table, where its oscillator ran
    searches = {}
    for crossing in crossings:
        name = crossing["name"]
        vco = results.get((name, "vco"))
        if vco is None:
            continue
        if vco["status"] != "ran":
            searches[name] = {"status": "stopped", "reason": "the oscillator run that gives its band table did not run"}
            print(f"crossings: search at {name}: not run, because its oscillator run did not run")
            continue
        log = folder / name / "vco" / LOG_NAME
        try:
            source = log.resolve().relative_to(ROOT)
        except ValueError:
            source = log
        try:
            table, targets = crossing_search.search(folder / name / "search", name, log, source)
        except crossing_search.SearchError as error:
            searches[name] = {"status": "stopped", "reason": str(error)}
            print(f"crossings: search at {name}: did not run: {error}")
            continue
        searches[name] = {"status": "ran", "table": table, "targets": targets}
    return searches


def judge_loop(run, ndiv):
    # A loop run ends in its figures, or in the logic's search_fail before the loop starts
    if run["status"] != "parsed":
        return run
    if f"SIGNOFF_NDIV={ndiv}" not in run["settings"]:
        return dict(run, status="garbled", reason=f"the log is not of N = {ndiv}: settings {' '.join(run['settings'])}")
    figures = run["figures"]
    if "locked" in figures:
        if run["exit"] != 0:
            return dict(run, status="stopped", reason=f"exit status {run['exit']} after its figures: {run['error']}")
        absent = [name for name in ("run_cpu_s", "cycles") if name not in figures]
        if figures["locked"][0] == 1 and "static_phase_ps" not in figures:
            absent.append("static_phase_ps")
        if run["settle"] is None:
            absent.append("its settling line")
        if absent:
            return dict(run, status="stopped", reason=f"stopped before it printed {', '.join(absent)}")
        if figures["locked"][0] not in (0, 1):
            return dict(run, status="garbled", reason=f"locked = {figures['locked'][1]}")
        return dict(run, status="ran", outcome="locked" if figures["locked"][0] == 1 else "not locked")
    match = SEARCH_FAIL.match(run["error"])
    if match and run["exit"] != 0 and not figures:
        windows = re.findall(r"window band (\d) count (\d+)", match[2])
        if windows:
            return dict(run, status="ran", outcome="search_fail",
                        windows=[(int(band), int(count)) for band, count in windows])
    reason = run["error"] or f"exit status {run['exit']}"
    return dict(run, status="stopped", reason=f"stopped before it printed locked: {reason}")


def read_loops(folder, loops):
    results = {}
    for name, ndiv in loops:
        run = judge_loop(parse_log(folder / name / "loop" / LOG_NAME, name, "loop"), ndiv)
        results[name] = dict(run, ndiv=ndiv)
        state = run.get("outcome", run["status"])
        detail = f": {run['reason']}" if "reason" in run else ""
        print(f"crossings: loop at {name}, N = {ndiv}: {state}{detail}")
    return results


def read_commit(folder):
    path = folder / "commit"
    try:
        text = path.read_text(encoding="utf-8").strip()
    except OSError as error:
        raise CrossingError(f"{path}: cannot read: {error.strerror}") from None
    match = re.match(r"^([0-9a-f]{7,40})(-dirty)?$", text)
    if not match:
        raise CrossingError(f"{path}: {text!r} is not a commit")
    return match.group(1), bool(match.group(2))


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["min"] is not None:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def table_row(cells):
    return "| " + " | ".join(cells) + " |"


def summary_cell(run):
    if run["status"] != "ran":
        return "did not run"
    if not run["works"]:
        count = run["figures"]["failures"][1]
        return f"fails ({count} failed {'check' if count == '1' else 'checks'})"
    if run["misses"]:
        return "works, misses " + ", ".join(run["misses"])
    return "works"


def loop_summary(run):
    if run["status"] != "ran":
        return "did not run"
    if run["outcome"] == "locked":
        return "locked"
    if run["outcome"] == "not locked":
        return "misses lock"
    return "misses lock, search_fail"


def search_summary(search):
    if search["status"] != "ran":
        return "did not run"
    targets = search["targets"]
    missed = [target["label"] for target in targets if not target["found"]]
    if not missed:
        return f"finds {len(targets)} of {len(targets)}"
    return f"finds {len(targets) - len(missed)} of {len(targets)}, misses {', '.join(missed)}"


def verdict(value, text, row):
    return f"{text} ({'met' if meets(row, value) else 'missed'})"


def window_text(windows):
    return ", ".join(f"{band}: {count}" for band, count in windows)


def render_bands(crossings, results, searches, limits):
    # Band centres, steps and tables from each crossing's oscillator run
    names = [crossing["name"] for crossing in crossings]
    low = row_limit(limits, "band_centre_low")
    high = row_limit(limits, "band_centre_high")
    step_row = {"name": "largest step", "min": None, "max": STEP_LIMIT, "unit": ""}
    lines = ["", "## Band centres and steps", "",
             "The band search needs 2.5 GHz within 64 +- 7 counts of band 0's centre, 4.5 GHz within 64 +- 7 of "
             "band 7's, and adjacent centres near enough that a target between them lies within 64 +- 7 of the "
             "nearer. Here band 0's and band 7's centres at zero control are therefore held at every crossing to "
             "the limits of band_centre_low and band_centre_high. The largest step, the largest ratio of a band's "
             f"centre to the centre of the band below, is held to {STEP_LIMIT:.2f}, because with one count of "
             "sampling error the nearer band stays within the window for steps up to about 1.21.", "",
             "| Figure | Limit | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    cells = {"centre_low": [], "centre_high": [], "step": []}
    for name in names:
        run = results.get((name, "vco"))
        if run is None or run["status"] != "ran":
            for key in cells:
                cells[key].append("did not run")
            continue
        figures = run["figures"]
        cells["centre_low"].append(verdict(figures["centre_low_ghz"][0], figures["centre_low_ghz"][1], low))
        cells["centre_high"].append(verdict(figures["centre_high_ghz"][0], figures["centre_high_ghz"][1], high))
        step, lower, upper = run["step"]
        cells["step"].append(verdict(figures["largest_step"][0],
                                     f"{figures['largest_step'][1]}, bands {lower} to {upper}", step_row))
    lines.append(table_row(["band 0 centre (GHz)", limit_text(low)] + cells["centre_low"]))
    lines.append(table_row(["band 7 centre (GHz)", limit_text(high)] + cells["centre_high"]))
    lines.append(table_row(["largest step", f"at most {STEP_LIMIT:.2f}"] + cells["step"]))

    # Band tables that the search ran on
    tables = {name: search["table"] for name, search in searches.items() if search["status"] == "ran"}
    if tables:
        shown = [name for name in names if name in tables]
        lines += ["", "The band tables that the search ran on, written from each crossing's oscillator log, give "
                  "each band at -0.12, 0 and +0.12 V of differential control in GHz.", "",
                  "| Band | " + " | ".join(shown) + " |", "|---|" + "---|" * len(shown)]
        for band in range(8):
            lines.append(table_row([str(band)] + [" / ".join(f"{value / 1e9:.3f}" for value in tables[name][band])
                                                  for name in shown]))
    return lines


def render_searches(crossings, searches):
    lines = ["", "## Band search", "",
             "The control logic's search ran in Icarus on each crossing's band table, in the logic bench's test "
             "bench and loop model (`benches/logic/logic_tb.sv`, case `search`). The targets lie midway between "
             "adjacent band centres (their geometric mean) at N = 14 with the reference moved, as in the logic "
             "bench's midway cases, and at 2.5 GHz with N = 10 and 4.5 GHz with N = 18 from the 250 MHz reference. "
             "The windows give each counting window's band and count in the order the search counted them. A "
             "target is found when the search keeps a band whose control range, from -0.12 to +0.12 V, holds it. "
             "The table, the test bench's header and each target's log are in `build/crossings/CROSSING/search`."]
    for crossing in crossings:
        name = crossing["name"]
        search = searches.get(name)
        if search is None:
            continue
        lines += ["", f"### {name}", ""]
        if search["status"] != "ran":
            lines.append(f"The search did not run: {search['reason']}.")
            continue
        table = search["table"]
        lines += ["| Target | GHz | N | Windows (band: count) | Search | Kept band's range (GHz) | Found |",
                  "|---|---|---|---|---|---|---|"]
        for target in search["targets"]:
            if target["outcome"] == "kept":
                band = target["band"]
                outcome = f"kept band {band}"
                reach = f"{min(table[band]) / 1e9:.3f} to {max(table[band]) / 1e9:.3f}"
            else:
                outcome, reach = "search_fail", "-"
            lines.append(table_row([target["label"], f"{target['target'] / 1e9:.4f}", str(target["ndiv"]),
                                    window_text(target["windows"]), outcome, reach,
                                    "yes" if target["found"] else "no (miss)"]))
    return lines


def render_loops(loops, limits):
    phase = row_limit(limits, "static_phase")
    lines = ["", "## Loop", "",
             "The loop bench ran once at each crossing below with the N given. It takes its band from the "
             "logic's search on the ring at zero control, presets the control near the lock point and starts "
             "with a 30 ps phase step, as at the corners (`doc/design.md`, How the loop is run). A search that "
             "ends in search_fail stops the bench before the loop is simulated, as the logic would never enable "
             "the detector, and the loop then misses lock. The static phase is held to the limit of the "
             "static_phase row in magnitude, and the settling is the bench's own line, the first cycle from "
             "which the offset stays within 2 ps of its final mean.", "",
             "| Crossing | N | Outcome | Static phase (ps) | Settling | Cycles | CPU-minutes |",
             "|---|---|---|---|---|---|---|"]
    for name, run in loops.items():
        cpu = f"{run['cpu_s'] / 60:.1f}" if "cpu_s" in run else "-"
        if run["status"] != "ran":
            lines.append(table_row([name, str(run["ndiv"]), f"did not run: {run['reason']}", "-", "-", "-", cpu]))
        elif run["outcome"] == "search_fail":
            lines.append(table_row([name, str(run["ndiv"]),
                                    f"search_fail (windows {window_text(run['windows'])}), the loop did not start, "
                                    "so lock is missed", "-", "-", "-", cpu]))
        else:
            figures = run["figures"]
            static = figures.get("static_phase_ps")
            static_cell = "-" if static is None else verdict(abs(static[0]), static[1], phase)
            lines.append(table_row([name, str(run["ndiv"]),
                                    "locked" if run["outcome"] == "locked" else "not locked (miss)",
                                    static_cell, run["settle"], figures["cycles"][1], cpu]))
    return lines


def render(commit, crossings, corners, rows, limits, benches, results, searches, loops):
    name, dirty = commit
    state = " with changes not yet committed" if dirty else ""
    cpu = sum(run.get("cpu_s", 0.0) for run in [*results.values(), *loops.values()])
    names = [crossing["name"] for crossing in crossings]
    loop_text = " and ".join(f"at {crossing} with N = {run['ndiv']}" for crossing, run in loops.items())
    lines = ["# Crossing runs", "",
             "Generated by scripts/crossings.py; do not edit by hand.", "",
             f"Each block's shortest testbench was run once at each crossing below by `make crossings` on commit "
             f"{name}{state}"
             + (f", and the loop bench {loop_text}" if loops else "")
             + ". Every figure comes from the schematic: the exported leaves with 0.15 fF on every net, "
             f"simulated in ngspice with the kit's BSIM-CMG models. The runs that wrote a log took "
             f"{cpu / 60:.1f} CPU-minutes in all, and each run's log and decks are in "
             f"`build/crossings/CROSSING/BENCH`."
             + (" The control logic's band search ran in Icarus on the band table of each crossing's oscillator "
                "run." if searches else ""), "",
             "| Crossing | Transistors | Supply (V) | Temperature (C) | C scale | R scale |",
             "|---|---|---|---|---|---|"]
    for crossing in crossings:
        lines.append(f"| {crossing['name']} | {crossing['corner']} | {crossing['vdd']:g} | {crossing['temp']:g} | "
                     f"{crossing['cscale']:g} | {crossing['rscale']:g} |")

    # Summary by block
    lines += ["", "## Results", "",
              "| Block | Bench | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for block, bench, _ in benches:
        cells = [summary_cell(results[(crossing, bench)]) for crossing in names]
        lines.append(f"| {block} | `{bench}` | " + " | ".join(cells) + " |")
    if searches:
        cells = [search_summary(searches[crossing]) if crossing in searches else "-" for crossing in names]
        lines.append("| band search on the oscillator's band table | `logic_tb` search | " + " | ".join(cells) + " |")
    if loops:
        cells = [f"N = {loops[crossing]['ndiv']}: {loop_summary(loops[crossing])}" if crossing in loops else "-"
                 for crossing in names]
        lines.append("| loop | `loop` | " + " | ".join(cells) + " |")
    lines += ["",
              "A block bench works when it runs to the end and every check of its own passes, which it counts in "
              "its `failures` figure. The oscillator, the pumps without mismatch and the filter with the pumps "
              "work when their benches run to the end, and a row that they miss is named. A run whose log is "
              "missing or cannot be read, or which stopped before its last figure, did not run."
              + (" The band search is described in its own section below." if searches else "")
              + (" The loop is described in its own section below, and a dash marks a crossing where it was not "
                 "run." if loops else "")]

    # Rule for rows restricted to some corners
    restricted = [row for row in rows if row["corners"]]
    if restricted:
        lines += ["", "## Rows judged at some corners only", "",
                  "Rows of the specification are held to their limits at every crossing, except a row that the "
                  "sign-off configuration judges at some corners only. The stage delay goes as R C / k for band "
                  "code k, so the passives more than the transistors decide where a band's centre lies. Such a "
                  "row is therefore judged at the crossings whose resistors and capacitors are scaled as at its "
                  "corners, and its figure is shown without a verdict elsewhere.", "",
                  "| Row | Corners in the configuration | Judged at |", "|---|---|---|"]
        for row in restricted:
            judged = [crossing["name"] for crossing in crossings if judged_at(row, crossing, corners)]
            lines.append(f"| {row['name']} | {', '.join(row['corners'])} | {', '.join(judged) or 'none'} |")

    # One table of figures for each bench
    for block, bench, kind in benches:
        runs = [results[(crossing, bench)] for crossing in names]
        title, about = SECTIONS[bench]
        lines += ["", f"## {title} (`{bench}`)", "", about, "",
                  "| Figure | Row | Limit | " + " | ".join(names) + " |",
                  "|---|---|---|" + "---|" * len(names)]
        lines.append(table_row(["ran to the end", "", ""] + ["yes" if run["status"] == "ran" else "no" for run in runs]))
        lines.append(table_row(["CPU-minutes", "", ""] + [f"{run['cpu_s'] / 60:.1f}" if "cpu_s" in run else "-"
                                                          for run in runs]))
        bench_rows = {row["figure"]: row for row in rows if row["bench"] == bench}
        printed = []
        for run in runs:
            for figure in run.get("figures", {}):
                if figure not in printed:
                    printed.append(figure)
        order = [row["figure"] for row in rows if row["bench"] == bench]
        order += [figure for figure in printed if figure not in order and figure != "failures"]
        if kind == "block":
            order.append("failures")
        for figure in order:
            row = bench_rows.get(figure)
            if row:
                label = row["name"] + (" (stretch)" if row["stretch"] else "")
                limit = limit_text(row)
            elif figure == "failures":
                label, limit = "own checks", "0"
            else:
                label, limit = "", ""
            cells = []
            for crossing, run in zip(crossings, runs):
                value = run.get("figures", {}).get(figure)
                if value is None:
                    cells.append("-")
                elif row and run["status"] == "ran":
                    if judged_at(row, crossing, corners):
                        cells.append(f"{value[1]} ({'met' if meets(row, value[0]) else 'missed'})")
                    else:
                        cells.append(f"{value[1]} (not judged)")
                elif figure == "failures" and run["status"] == "ran":
                    cells.append(f"{value[1]} ({'met' if value[0] == 0 else 'missed'})")
                else:
                    cells.append(value[1])
            lines.append(table_row([figure, label, limit] + cells))

    if any(bench == "vco" for _, bench, _ in benches):
        lines += render_bands(crossings, results, searches, limits)
    if searches:
        lines += render_searches(crossings, searches)
    if loops:
        lines += render_loops(loops, limits)

    # Runs that did not finish
    lines += ["", "## Runs that did not run to the end", ""]
    stopped = [(crossing, bench, results[(crossing, bench)]) for _, bench, _ in benches for crossing in names
               if results[(crossing, bench)]["status"] != "ran"]
    stopped += [(crossing, "logic_tb search", search) for crossing, search in searches.items()
                if search["status"] != "ran"]
    stopped += [(crossing, "loop", run) for crossing, run in loops.items() if run["status"] != "ran"]
    if stopped:
        for crossing, bench, run in stopped:
            lines.append(f"- `{bench}` at {crossing}: {run['reason'].rstrip('.')}.")
    else:
        lines.append("Every run ran to the end.")
    return "\n".join(lines) + "\n"


def select(items, wanted, what):
    if not wanted:
        return items
    known = {item[0] if what == "crossing" else item[1]: item for item in items}
    unknown = [name for name in wanted if name not in known]
    if unknown:
        raise CrossingError(f"unknown {what} {', '.join(unknown)}")
    return [known[name] for name in wanted]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report of the crossing runs of every block")
    parser.add_argument("runs", nargs="?", default=str(RUNS), help="folder of the runs (build/crossings)")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration")
    parser.add_argument("--output", default=str(OUTPUT), help="page to write")
    parser.add_argument("--list", action="store_true", help="print each run as CROSSING BENCH SETTING... and stop")
    parser.add_argument("--crossing", action="append", default=[], help="one crossing only (repeatable)")
    parser.add_argument("--bench", action="append", default=[],
                        help="one bench only, or loop for the loop runs (repeatable)")
    arguments = parser.parse_args(argv)

    try:
        crossings = select(CROSSINGS, arguments.crossing, "crossing")
        named = [bench for bench in arguments.bench if bench != "loop"]
        benches = select(BENCHES, named, "bench") if named or not arguments.bench else []
        chosen = [crossing[0] for crossing in crossings]
        loops = [(name, ndiv) for name, ndiv in LOOP_RUNS
                 if name in chosen and (not arguments.bench or "loop" in arguments.bench)]
        corners, rows, limits = read_config(arguments.config)
        table = crossing_table(corners, crossings)
        settings = {crossing["name"]: crossing["settings"] for crossing in table}
        if arguments.list:
            # List the longest runs first, so that runs three at a time end together
            for name, ndiv in loops:
                print(name, "loop", *settings[name], f"SIGNOFF_NDIV={ndiv}")
            for _, bench, _ in reversed(benches):
                for crossing in table:
                    print(crossing["name"], bench, *crossing["settings"])
            return 0
        folder = pathlib.Path(arguments.runs)
        print(f"crossings: reading {folder} with the rows of {arguments.config}")
        commit = read_commit(folder)
        results = read_runs(folder, corners, rows, table, benches)
        searches = read_searches(folder, table, results) if any(bench == "vco" for _, bench, _ in benches) else {}
        loop_runs = read_loops(folder, loops)
        page = render(commit, table, corners, rows, limits, benches, results, searches, loop_runs)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(page, encoding="utf-8")
    print(f"crossings: wrote {output}")
    failed = [f"{bench} at {crossing}" for (crossing, bench), run in results.items() if run["status"] != "ran"]
    failed += [f"search at {crossing}" for crossing, search in searches.items() if search["status"] != "ran"]
    failed += [f"loop at {crossing}" for crossing, run in loop_runs.items() if run["status"] != "ran"]
    if failed:
        print(f"crossings: {len(failed)} runs did not run to the end: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
