#!/usr/bin/env python3
"""Loop damping split into its terms, from model bench runs.

    damping_terms.py OUTPUT --run LABEL FOLDER [--run LABEL FOLDER ...]

FOLDER holds the model bench's corner folders (tt, ss, ff), each with
command.log and model_n10.txt / model_n18.txt. Each run gives one section.
"""

import argparse
import math
import pathlib
import re
import sys

CORNERS = ("tt", "ss", "ff")
DIVIDERS = (10, 18)
TERMS = (
    ("proportional step df/dI Icp2", 1.0),
    ("filter capacitance c_f", 0.5),
    ("steering slope dK/dVd = gm_s / 2 Ib", -0.5),
    ("band slope df/dK", -0.5),
    ("first pump Icp1", -0.5),
    ("divider N", -0.5),
)


class TermsError(Exception):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise TermsError(f"{path}: cannot read: {error.strerror}") from None


def figure(log, name, path):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise TermsError(f"{path}: expected one figure {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise TermsError(f"{path}: figure {name} is not a number: {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise TermsError(f"{path}: figure {name} is not a positive number: {found[0]}")
    return value


def parameters(path):
    values = {}
    for line in read(path).splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not match:
            raise TermsError(f"{path}: unreadable line: {line}")
        values[match[1]] = float(match[2])
    for name in ("n", "c_f", "icp1_a", "icp2_a", "kv_hz_per_v", "dfdi_hz_per_a"):
        if name not in values:
            raise TermsError(f"{path}: no {name}")
    return values


def case(folder, corner, divider):
    path = pathlib.Path(folder) / corner / "command.log"
    log = read(path)
    loop = parameters(pathlib.Path(folder) / corner / f"model_n{divider}.txt")
    gm = figure(log, f"gm_s_n{divider}_us", path) * 1e-6
    ib = figure(log, f"ib_n{divider}_ua", path) * 1e-6
    zeta = figure(log, f"n{divider}_zeta", path)
    slope = gm / (2 * ib)
    terms = (loop["dfdi_hz_per_a"] * loop["icp2_a"], loop["c_f"], slope,
             loop["kv_hz_per_v"] / slope, loop["icp1_a"], loop["n"])

    # Check the printed damping against the model's own formula
    formula = 0.5 * terms[0] * math.sqrt(loop["c_f"] / (loop["n"] * loop["kv_hz_per_v"] * loop["icp1_a"]))
    if abs(formula / zeta - 1) > 0.01:
        raise TermsError(f"{path}: printed n{divider}_zeta {zeta:.4g} differs from the parameters' {formula:.4g}")
    return {"corner": corner, "n": divider, "gm": gm, "ib": ib, "slope": slope,
            "kv": loop["kv_hz_per_v"], "icp2": loop["icp2_a"], "terms": terms, "zeta": zeta,
            "f3db": figure(log, f"f3db_n{divider}_mhz", path)}


def split(high, low):
    # Factor of each term in the damping ratio, and its share of the log spread
    factors = [(a / b) ** power for (_, power), a, b in zip(TERMS, high["terms"], low["terms"])]
    total = high["zeta"] / low["zeta"]
    rows = []
    for (name, _), factor in zip(TERMS, factors):
        share = 100 * math.log(factor) / math.log(total) if total != 1 else 0.0
        rows.append(f"| {name} | {factor:.3f} | {share:+.0f} % |")
    return total, rows


def section(label, folder):
    print(f"reading {folder}", file=sys.stderr)
    cases = [case(folder, corner, divider) for corner in CORNERS for divider in DIVIDERS]
    lines = [f"## {label}", "",
             "| Corner | N | gm_s (uS) | Ib (uA) | dK/dVd (1/V) | kv (GHz/V) | df/dK (GHz) | c_f (pF) | Icp1 (uA) | Icp2 (uA) | zeta | f3db (MHz) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in cases:
        step, capacitance, slope, band, icp1, _ = item["terms"]
        lines.append(f"| {item['corner']} | {item['n']} | {item['gm'] * 1e6:.0f} | {item['ib'] * 1e6:.0f} | {slope:.2f} | "
                     f"{item['kv'] / 1e9:.2f} | {band / 1e9:.2f} | {capacitance * 1e12:.1f} | {icp1 * 1e6:.2f} | "
                     f"{item['icp2'] * 1e6:.1f} | {item['zeta']:.2f} | {item['f3db']:.2f} |")
    high = max(cases, key=lambda item: item["zeta"])
    low = min(cases, key=lambda item: item["zeta"])
    total, rows = split(high, low)
    lines += ["", f"Highest over lowest damping, {high['corner']} N = {high['n']} over {low['corner']} N = {low['n']}: "
              f"{total:.2f}. Each term's factor in that ratio and its share of the ratio's logarithm:", "",
              "| Term | Factor | Share |", "|---|---|---|", *rows, ""]
    for divider in DIVIDERS:
        pick = {item["corner"]: item for item in cases if item["n"] == divider}
        total, rows = split(pick["ss"], pick["ff"])
        lines += [f"ss over ff at N = {divider}: {total:.2f}.", "", "| Term | Factor | Share |", "|---|---|---|", *rows, ""]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="Split the loop's damping into its terms")
    parser.add_argument("output")
    parser.add_argument("--run", nargs=2, action="append", metavar=("LABEL", "FOLDER"), required=True)
    arguments = parser.parse_args(argv)
    command = "scripts/damping_terms.py " + " ".join(
        f"--run '{label}' {folder}" for label, folder in arguments.run)
    lines = ["# Damping by its terms", "",
             f"Generated by `{command}` from the model bench's logs; do not edit. "
             "The model's damping is zeta = (df/dI Icp2 / 2) sqrt(c_f / (N kv Icp1)) with kv = (df/dK)(dK/dVd), "
             "so it goes as the proportional step, as the square root of c_f and as the inverse square root of "
             "dK/dVd, df/dK, Icp1 and N. Figures are the model's, fed by schematic runs at each corner.", ""]
    try:
        for label, folder in arguments.run:
            lines += section(label, folder)
    except TermsError as error:
        print(f"damping_terms: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.output).write_text("\n".join(lines), encoding="utf-8")
    print(f"wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
