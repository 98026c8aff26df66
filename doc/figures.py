"""Writes the datasheet's table of sign-off rows, an RST fragment, from the
spec/values.csv of a signoff run and the rows of the configuration."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sawlume.toml"
COLUMNS = ("row", "where", "value", "unit", "netlist")
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")

EXTRACTED = "extracted core (buffer schematic)"
LEAF = "leaf schematics"
NETLISTS = {
    "xfer": EXTRACTED, "bw": EXTRACTED, "func": EXTRACTED, "offset": EXTRACTED, "idd": EXTRACTED,
    "startup": EXTRACTED, "mismatch": EXTRACTED, "pm_buf": EXTRACTED, "model": EXTRACTED,
    "rz": EXTRACTED, "edges": EXTRACTED, "pm_fvf": LEAF, "pm_boost": LEAF, "headroom": LEAF, "shunt_trip": LEAF,
    "pm_shunt": LEAF, "buffer_offset": "buffer schematic", "z_short": EXTRACTED,
    "pd_fall": EXTRACTED, "pd_wake": EXTRACTED, "pd_bias": EXTRACTED, "pd_runt": EXTRACTED,
    "en_threshold": "enable schematic",
}

# rows of the rz bench that read its other circuits
ROW_NETLISTS = {
    "rz_supercascode": LEAF,
    "rz_copy": f"{EXTRACTED} and {LEAF}",
    "rz_vs_baseline": f"{EXTRACTED} against the baseline's schematic",
}

WHERE = re.compile(r"(?P<corner>[^\s,]+)(?P<changes>(?: [^\s=,]+=[^\s,]+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>\S+) of (?P<count>\d+) samples)?")


Value = namedtuple("Value", "corner changes sample statistic count value")


class FigureError(Exception):
    pass


def load_config(path):
    """(corner names, rows) of a configuration and the file it includes; each
    row carries kind "specification" for the included, locked rows."""
    try:
        config = tomllib.loads(Path(path).read_text())
        included = tomllib.loads((ROOT / config["include"]).read_text()) if "include" in config else {}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"cannot read the configuration {path}: {error}") from error

    corners = included.get("corner", []) + config.get("corner", [])
    if not corners:
        raise FigureError(f"{path}: no [[corner]] entries")
    rows = [dict(row, kind="specification") for row in included.get("spec", [])]
    rows += [dict(row, kind="project") for row in config.get("spec", [])]
    if not rows:
        raise FigureError(f"{path}: no [[spec]] rows")
    return corners, rows


def row_corners(row, corners):
    """The corners a row is judged at. Sampled rows with no corners of their
    own run at the typical corner only, as signoff runs them."""
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        typical = [corner for corner in corners if corner.get("process") == "tt"
                   and all(corner.get(passive, "typ") == "typ" for passive in ("res", "cap", "hbt"))]
        return [(typical or corners)[0]["name"]]
    return [corner["name"] for corner in corners]


def read_values(path, rows, corners):
    """{row name: [Value]}, every line of values.csv checked against the row it names."""
    known = {row["name"]: row for row in rows}
    names = [corner["name"] for corner in corners]
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            lines = list(reader)
            header = reader.fieldnames or []
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error
    if missing := [column for column in COLUMNS if column not in header]:
        raise FigureError(f"{path}: no column {', '.join(missing)}; has {','.join(header) or 'no header'}")

    found = {}
    for number, line in enumerate(lines, start=2):
        if None in line or None in line.values():
            raise FigureError(f"{path}:{number}: {len(header)} fields expected")
        name, where, value, unit = (line[column] for column in COLUMNS[:4])
        if name not in known:
            raise FigureError(f"{path}:{number}: row {name!r} is not in the configuration")
        row = known[name]
        try:
            value = float(value)
        except ValueError:
            raise FigureError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: value {value} is not finite")
        if unit != row.get("unit", ""):
            raise FigureError(f"{path}:{number}: unit {unit!r}, the row gives {row.get('unit', '')!r}")
        match = WHERE.fullmatch(where)
        if not match or match["corner"] not in names:
            raise FigureError(f"{path}:{number}: unparsed where {where!r}")
        statistic = match["statistic"] or "worst"
        if statistic != row.get("statistic", "worst") or statistic not in ("worst",) + STATISTICS:
            raise FigureError(f"{path}:{number}: statistic {statistic}, the row gives {row.get('statistic', 'worst')}")
        found.setdefault(name, []).append(Value(match["corner"], match["changes"].strip(), match["sample"],
                                                statistic, match["count"], value))
    return found


def margin(row, value):
    bars = [(1, row.get("min")), (-1, row.get("max"))]
    return min(sign * (value - bar) for sign, bar in bars if bar is not None)


def number(value):
    return f"{value:.4g}"


def limit(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        return "none"
    return f"{text} {unit}".strip()


def cell(row, entries):
    """The figure at one corner, with what it was taken over."""
    if not entries:
        return "not measured"
    values = [entry.value for entry in entries]
    statistic, count = entries[0].statistic, entries[0].count
    crossings = sorted({entry.changes for entry in entries})
    samples = {entry.sample for entry in entries if entry.sample is not None}

    bounded = row.get("min") is not None or row.get("max") is not None
    if statistic == "3sigma" or not bounded:
        figure = number(min(values)) if min(values) == max(values) else f"{number(min(values))} to {number(max(values))}"
    else:
        figure = number(min(values, key=lambda value: margin(row, value)))

    words = []
    if statistic == "3sigma":
        words.append(f"mean ± 3 sigma of {count} samples")
    elif statistic != "worst":
        words.append(f"{statistic} of {count} samples")
    elif samples:
        words.append(f"worst of {len(samples)} samples")
    if len(crossings) > 1:
        if statistic == "worst" and samples:
            words[-1] += f" at {len(crossings)} crossings"
        else:
            words.append(f"{'extremes' if statistic == '3sigma' else 'worst'} of {len(crossings)} crossings")
    elif crossings[0]:
        words.append(f"at {crossings[0]}")
    return f"{figure} ({', '.join(words)})" if words else figure


def source(row):
    bench = row["figure"].partition(".")[0]
    if bench not in NETLISTS:
        raise FigureError(f"row {row['name']}: bench {bench} has no netlist named in doc/figures.py")
    return f"{bench}, {ROW_NETLISTS.get(row['name'], NETLISTS[bench])}"


def escape(text):
    text = re.sub(r"([\\|*`])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def describe_run(folder):
    """How the run in folder was made: a signoff run leaves report.json."""
    report = Path(folder) / "report.json"
    if report.exists():
        try:
            name = json.loads(report.read_text())["name"]
        except (OSError, ValueError, KeyError) as error:
            raise FigureError(f"cannot read the run's name from {report}: {error}") from error
        return f"signoff run signoff/{name}.toml"
    return f"signoff sim into {folder}"


def table(rows, corners, values):
    lines = [".. list-table:: Sign-off rows", "   :header-rows: 1", "", "   * - Row", "     - Kind",
             "     - Description", "     - Limit"]
    lines += [f"     - {corner['name']}" for corner in corners]
    lines.append("     - Source")
    for row in rows:
        applies = row_corners(row, corners)
        entries = values.get(row["name"], [])
        kind = row["kind"] + ", stretch" * bool(row.get("stretch"))
        lines += [f"   * - ``{row['name']}``", f"     - {kind}", f"     - {escape(row.get('about', ''))}",
                  f"     - {escape(limit(row))}"]
        for corner in (corner["name"] for corner in corners):
            text = cell(row, [entry for entry in entries if entry.corner == corner]) if corner in applies else ""
            lines.append(f"     - {escape(text)}".rstrip())
        lines.append(f"     - {escape(source(row))}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff output folder, holding spec/values.csv")
    parser.add_argument("out", help="RST file to write")
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)

    corners, rows = load_config(args.config)
    csv_path = Path(args.run) / "spec" / "values.csv"
    values = read_values(csv_path, rows, corners)
    lines = [f".. generated by doc/figures.py from {csv_path} ({describe_run(args.run)}), do not edit", ""]
    lines += table(rows, corners, values)
    Path(args.out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except FigureError as error:
        sys.exit(f"figures: {error}")
