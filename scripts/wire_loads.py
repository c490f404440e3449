#!/usr/bin/env python3
# Specification margins at two wire loads

import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CAUSES = ROOT / "doc" / "wire-loads-causes.toml"
CONFIG = ROOT / "signoff" / "quasip.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NO_FIGURE = "no figure"
NOT_IN_RUN = "not in run"
CWIRE = re.compile(r"\bcwire=([0-9.]+(?:e-?[0-9]+)?)f\b")
VARIANT = re.compile(r"\bwires=([^\s'\"]*)")
VARIANT_LOADS = {"": "0.15", "-wires2x": "0.30"}


class WireError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WireError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise WireError(f"{where}: '{text}' is not a finite number")
    return value


def read_limit(text, where):
    # Parse "at least A", "at most B" or "at least A, at most B"
    bounds = {}
    for part in text.split(", "):
        words = part.split(" ")
        if len(words) != 3 or words[0] != "at" or words[1] not in ("least", "most") or words[1] in bounds:
            raise WireError(f"{where}: cannot read the limit '{text}'")
        bounds[words[1]] = number(words[2], where)
    if list(bounds) == ["most", "least"]:
        raise WireError(f"{where}: cannot read the limit '{text}'")
    return bounds.get("least"), bounds.get("most")


def read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise WireError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise WireError(f"{path}: not TOML: {error}") from None


def read_labels(path):
    # Map table labels to row names, because spec/table.md shows a row's about text in place of its name
    # where the row has one
    path = pathlib.Path(path)
    print(f"reading {path}")
    config = read_toml(path)
    rows = config.get("spec", [])
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows = rows + read_toml(path.resolve().parent.parent / include).get("spec", [])
    labels = {}
    for row in rows:
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise WireError(f"{path}: a specification row without a name")
        label = row.get("about", row["name"])
        if label in labels:
            raise WireError(f"{path}: two specification rows have the label '{label}'")
        labels[label] = row["name"]
    print(f"  {len(labels)} specification rows")
    return labels


def read_table(path, labels):
    # Read rows, limits and status from the run's table, whose first column holds each row's label
    rows = {}
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise WireError(f"{path}: cannot read: {error.strerror}") from None
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.strip()]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not all(set(cell) <= set("-: ") for cell in cells[1]):
        raise WireError(f"{path}: not a specification table (expected the columns {', '.join(TABLE_HEADER)})")
    for line_number, row in enumerate(cells[2:], start=3):
        where = f"{path}, line {line_number}"
        if len(row) != len(TABLE_HEADER):
            raise WireError(f"{where}: {len(row)} columns, expected {len(TABLE_HEADER)}")
        label, limit, worst, unit, _, _, _, status = row
        name = labels.get(label, label)
        if not name or name in rows:
            raise WireError(f"{where}: empty or repeated row '{label}'")
        low, high = read_limit(limit, where)
        stretch = status.endswith("(stretch)")
        measured = not status.startswith("not measured")
        if measured and not worst:
            raise WireError(f"{where}: row {name} is '{status}' but has no worst figure")
        rows[name] = {"limit": limit, "min": low, "max": high, "unit": unit, "stretch": stretch,
                      "measured": measured}
    return rows


def read_values(path, rows):
    # Read every figure at every point
    points = {}
    try:
        with path.open(encoding="utf-8", newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise WireError(f"{path}: cannot read: {error.strerror}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise WireError(f"{path}: not CSV: {error}") from None
    if not records or records[0] != VALUES_HEADER:
        raise WireError(f"{path}: not a values table (expected the header {','.join(VALUES_HEADER)})")
    for line_number, record in enumerate(records[1:], start=2):
        where = f"{path}, line {line_number}"
        if len(record) != len(VALUES_HEADER):
            raise WireError(f"{where}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        name, point, value, _, netlist = record
        if name not in rows:
            raise WireError(f"{where}: row {name} is not in the specification table")
        if not point or not netlist:
            raise WireError(f"{where}: row {name} has no point or netlist")
        key = (name, point if netlist in ("schematic", "configured") else f"{point} ({netlist})")
        if key in points:
            raise WireError(f"{where}: row {name} at {point} is repeated")
        points[key] = number(value, where)
    for name, row in rows.items():
        if row["measured"] and not any(key[0] == name for key in points):
            raise WireError(f"{path}: row {name} has a worst figure in the table but no value")
    return points, {record[4] for record in records[1:]} - {"configured"}


def read_cwire(spec):
    # Collect the wire loads, in fF, that the bench command lines give
    loads = set()
    for path in sorted(spec.glob("*/*/command.log.cmd")):
        try:
            command = path.read_text(encoding="utf-8")
        except OSError as error:
            raise WireError(f"{path}: cannot read: {error.strerror}") from None
        for value in CWIRE.findall(command):
            loads.add(number(value, path))
        for variant in VARIANT.findall(command):
            if variant not in VARIANT_LOADS:
                raise WireError(f"{path}: unknown wires variant {variant}")
            loads.add(number(VARIANT_LOADS[variant], path))
    return loads


def read_run(report, labels):
    # Read the report, then the tables beside it. The report holds only each row's worst figure, so the
    # figures at every corner and point come from spec/values.csv.
    report = pathlib.Path(report)
    print(f"reading {report}")
    try:
        text = report.read_text(encoding="utf-8")
    except OSError as error:
        raise WireError(f"{report}: cannot read: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise WireError(f"{report}: not valid JSON: {error}") from None
    try:
        items = data["checks"]["spec"]["items"]
        verdicts = {item["name"]: (item["status"], item["text"]) for item in items}
    except (KeyError, TypeError):
        raise WireError(f"{report}: no spec check with named items whose status and text are given") from None

    rows = read_table(report.parent / "spec" / "table.md", labels)
    points, netlists = read_values(report.parent / "spec" / "values.csv", rows)
    unjudged = [name for name, row in rows.items() if not row["stretch"] and name not in verdicts]
    unknown = [name for name in verdicts if name not in rows]
    if unjudged or unknown:
        raise WireError(f"{report}: the spec items and the table differ: "
                        + ", ".join(sorted(unjudged + unknown)))
    cwire = read_cwire(report.parent / "spec")
    print(f"  {len(rows)} rows, {len(points)} figures, verdict {data.get('verdict', 'not given')}, "
          f"cwire {', '.join(f'{load:g} fF' for load in sorted(cwire)) or 'not on the command lines'}")
    return {"path": str(report), "rows": rows, "points": points, "verdicts": verdicts, "netlists": netlists,
            "cwire": cwire}


def read_causes(path):
    print(f"reading {path}")
    data = read_toml(path)
    causes = data.get("causes")
    if set(data) != {"causes"} or not isinstance(causes, dict):
        raise WireError(f"{path}: expected one [causes] table and nothing else")
    for name, cause in causes.items():
        if not isinstance(cause, str) or not cause.strip():
            raise WireError(f"{path}: the cause of {name} is not a sentence")
    print(f"  {len(causes)} causes")
    return causes


def margin(value, row):
    # Measure the distance inside the nearer limit. Between two limits the nearer is the one with the smaller
    # share, so the share changes smoothly where the nearer limit changes sides.
    sides = []
    if row["min"] is not None:
        sides.append((value - row["min"], row["min"]))
    if row["max"] is not None:
        sides.append((row["max"] - value, row["max"]))
    if any(limit == 0 for _, limit in sides):
        distance, limit = min(sides)
        return distance, None, limit
    share, distance, limit = min((100 * distance / abs(limit), distance, limit) for distance, limit in sides)
    return distance, share, limit


def compare(base, doubled):
    # Pair the points of both runs. A row whose bench failed at any point has no values at all in that run,
    # so it shows no figure at the points of the other run.
    lines = []
    names = list(base["rows"]) + [name for name in doubled["rows"] if name not in base["rows"]]
    for name in names:
        keys = [key for key in base["points"] if key[0] == name]
        keys += [key for key in doubled["points"] if key[0] == name and key not in keys]
        if not keys:
            keys = [(name, "every point")]
        for key in keys:
            line = {"row": name, "where": key[1]}
            for label, run in (("base", base), ("doubled", doubled)):
                row = run["rows"].get(name)
                entry = {"row": row, "value": None, "margin": None, "share": None, "limit": None}
                if row is None:
                    entry["result"] = NOT_IN_RUN
                elif key not in run["points"]:
                    entry["result"] = NO_FIGURE
                else:
                    entry["value"] = run["points"][key]
                    entry["margin"], entry["share"], entry["limit"] = margin(entry["value"], row)
                    entry["result"] = "pass" if entry["margin"] >= 0 else "fail"
                line[label] = entry
            lines.append(line)
    return lines


def losses(lines):
    # Keep each row's largest loss, zero limits last
    worst = {}
    for line in lines:
        base, doubled = line["base"], line["doubled"]
        if base["margin"] is None or doubled["margin"] is None:
            continue
        if base["share"] is not None and doubled["share"] is not None:
            share = base["share"] - doubled["share"]
            rank = (1, share)
        else:
            share = None
            rank = (0, base["margin"] - doubled["margin"])
        if rank[1] <= 0:
            continue
        loss = base["margin"] - doubled["margin"] if base["limit"] == doubled["limit"] else None
        entry = worst.setdefault(line["row"], {"count": 0})
        entry["count"] += 1
        if "rank" not in entry or rank > entry["rank"]:
            entry.update(rank=rank, line=line, loss=loss, share=share)
    return sorted(worst.items(), key=lambda item: (-item[1]["rank"][0], -item[1]["rank"][1], item[0]))


def figure(value):
    return f"{value:.6g}"


def signed(value):
    return f"{value:+.4g}"


def percent(value):
    return "n/a" if value is None else f"{value:+.1f} %"


def cells(entry):
    if entry["value"] is None:
        return [entry["result"], "", "", entry["result"]]
    return [figure(entry["value"]), signed(entry["margin"]), percent(entry["share"]), entry["result"]]


def row_label(line):
    row = line["base"]["row"] or line["doubled"]["row"]
    return f"{line['row']} (stretch)" if row["stretch"] else line["row"]


def limit_label(line):
    limits = [entry["row"]["limit"] for entry in (line["base"], line["doubled"]) if entry["row"]]
    return limits[0] if len(set(limits)) == 1 else " / ".join(limits)


def render(base, doubled, base_name, name, causes):
    lines = compare(base, doubled)
    netlists = sorted(base["netlists"] | doubled["netlists"]) or ["schematic"]
    source = "the schematic" if netlists == ["schematic"] else "the " + " and ".join(netlists) + " netlists"
    text = ["# Wire loads", "",
            f"This page compares two sign-off runs: {base_name} and {name}. The figures come from {source}, "
            "with the wire load on every net (cwire) at 0.15 fF in the first run and at 0.30 fF in the second. "
            "The margin is the distance from the figure to its limit, in the row's unit and as a percentage of "
            "the limit, and it is positive when the figure is inside the limit. A row with two limits is "
            "judged by the one with the smaller margin as a percentage. A stretch row gates nothing.", "",
            f"Generated by scripts/wire_loads.py from {base['path']} and {doubled['path']}; do not edit by hand.",
            ""]
    if not base["cwire"]:
        text += ["The bench commands of the first run give no cwire, so its benches took the wire load from "
                 "QUASIP_CWIRE or from their default of 0.15 fF.", ""]
    text += ["## Every row", "",
             "| Row | Where | Unit | Limit | 0.15 fF | Margin | Share | Result | 0.30 fF | Margin | Share | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        unit = (line["base"]["row"] or line["doubled"]["row"])["unit"]
        text.append("| " + " | ".join([row_label(line), line["where"], unit, limit_label(line)]
                                      + cells(line["base"]) + cells(line["doubled"])) + " |")

    # List lost margin
    text += ["", "## Rows that lose margin", ""]
    lost = losses(lines)
    if lost:
        text += ["Each row is shown at the point where it loses the most margin as a share of its limit, and the rows "
                 "are sorted by that loss, largest first. Rows whose limit is zero follow, by the loss in their unit.",
                 "", "| Row | Where | Loss | Loss of share | Points that lose | Cause |",
                 "|---|---|---|---|---|---|"]
        for row, entry in lost:
            line = entry["line"]
            unit = (line["base"]["row"] or line["doubled"]["row"])["unit"]
            loss = "nearer limit changed" if entry["loss"] is None else f"{entry['loss']:.4g} {unit}".strip()
            share = "n/a" if entry["share"] is None else f"{entry['share']:.1f} %"
            cause = causes.get(row, "cause not yet analysed")
            text.append(f"| {row_label(line)} | {line['where']} | {loss} | {share} | {entry['count']} | {cause} |")
    else:
        text.append("No row loses margin at 0.30 fF.")

    # List failures at 0.30 fF
    text += ["", "## Rows that fail at 0.30 fF", ""]
    failing = {}
    for line in lines:
        if line["doubled"]["result"] in ("fail", NO_FIGURE):
            failing.setdefault(line["row"], []).append(line)
    if failing:
        text += ["| Row | Points | Sign-off item at 0.30 fF |", "|---|---|---|"]
        for row, found in failing.items():
            points = ", ".join(f"{line['where']} ({line['doubled']['result']})" for line in found)
            status, words = doubled["verdicts"].get(row, (None, None))
            item = "stretch row, not a sign-off item" if status is None else f"{status}: {words}".replace("|", "\\|")
            text.append(f"| {row_label(found[0])} | {points} | {item} |")
    else:
        text.append("No row fails at 0.30 fF.")

    # List rows in one run only
    text += ["", "## Rows in one run only", ""]
    only = [(row, "0.15 fF", "0.30 fF") for row in base["rows"] if row not in doubled["rows"]]
    only += [(row, "0.30 fF", "0.15 fF") for row in doubled["rows"] if row not in base["rows"]]
    if only:
        text += ["| Row | In the run at | Missing from the run at |", "|---|---|---|"]
        text += [f"| {row} | {present} | {absent} |" for row, present, absent in only]
    else:
        text.append("Every row is in both runs.")
    return "\n".join(text) + "\n", lines, lost, failing, only


def main(argv):
    parser = argparse.ArgumentParser(description="Specification margins of two sign-off runs at 0.15 and 0.30 fF")
    parser.add_argument("base", help="report.json of the run at 0.15 fF")
    parser.add_argument("doubled", help="report.json of the run at 0.30 fF")
    parser.add_argument("--base-name", required=True, help="the run at 0.15 fF, in words")
    parser.add_argument("--name", required=True, help="the run at 0.30 fF, in words")
    parser.add_argument("--causes", default=str(CAUSES), help="TOML file of causes of lost margin, by row")
    parser.add_argument("--config", default=str(CONFIG), help="the sign-off configuration, for the rows' labels")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    # Read both runs and the causes
    labels = read_labels(arguments.config)
    base = read_run(arguments.base, labels)
    doubled = read_run(arguments.doubled, labels)
    if base["cwire"] - {0.15}:
        raise WireError(f"{arguments.base}: the benches ran with cwire other than 0.15 fF")
    if doubled["cwire"] != {0.30}:
        raise WireError(f"{arguments.doubled}: the benches did not all run with cwire=0.30f")
    causes = read_causes(arguments.causes)
    known = set(base["rows"]) | set(doubled["rows"])
    strangers = sorted(set(causes) - known)
    if strangers:
        raise WireError(f"{arguments.causes}: causes given for rows in neither run: {', '.join(strangers)}")

    # Write the page
    text, lines, lost, failing, only = render(base, doubled, arguments.base_name, arguments.name, causes)
    pathlib.Path(arguments.output).write_text(text, encoding="utf-8")
    print(f"compared {len(lines)} points; rows that lose margin {len(lost)}, fail at 0.30 fF {len(failing)}, "
          f"in one run only {len(only)}")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WireError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        sys.exit(1)
