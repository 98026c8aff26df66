"""Runs the mismatch_range bench over fixed-seed samples at tt and writes
doc/mismatch_range.rst, the mean and sigma of each figure over the samples
that each run's log holds."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

OUT = Path("build/mismatch_range")
SAMPLES = 30
TEMPERATURES = (27, 85)
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
NAMES = {
    "err_10_pct": ("Iz/Ix - 1 at 10 uA", "%"),
    "err_100_pct": ("Iz/Ix - 1 at 100 uA", "%"),
    "err_500_pct": ("Iz/Ix - 1 at 500 uA", "%"),
    "offset_na": ("offset current of the two-point fit (10 and 500 uA)", "nA"),
    "gain_err_pct": ("gain error of the two-point fit", "%"),
    "trimmed_100_pct": ("error left at 100 uA after the two-point trim", "%"),
}


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in NAMES:
            found[match.group(1)] = float(match.group(2))
    missing = set(NAMES) - set(found)
    if missing:
        raise SystemExit(f"mismatch_range: {log} has no {', '.join(sorted(missing))}")
    return found


def run(temperature, cores):
    folder = OUT / f"{temperature}c"
    command = ["signoff", "sim", "signoff/sawlume.toml", "mismatch_range", "--corner", "tt", "--at", f"temp={temperature}",
               "--samples", str(SAMPLES), "-j", str(cores), "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"mismatch_range: signoff sim failed\n{result.stdout}{result.stderr}")
    logs = sorted((folder / "spec" / "mismatch_range").glob("tt_*sample_*/run.log"),
                  key=lambda log: int(log.parent.name.rsplit("_", 1)[1]))
    if len(logs) != SAMPLES:
        sys.exit(f"mismatch_range: {len(logs)} sample logs at {temperature} C, {SAMPLES} expected")
    return command, [figures(log) for log in logs]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args(argv)

    cells = tomllib.loads(Path("signoff/sawlume.toml").read_text()).get("cell", [])
    drawn = any(cell["name"] == "sawlume_core" and cell.get("layout") for cell in cells)
    netlist = "capacitance-only extraction of the drawn layout" if drawn else "schematic"
    runs = {temperature: run(temperature, args.j) for temperature in TEMPERATURES}

    lines = [
        "Random error over the range",
        "===========================",
        "",
        "Written by ``records/mismatch_range.py`` (``make mismatch-range``); do not",
        f"edit. The mismatch_range bench ran at tt over {SAMPLES} fixed-seed mismatch samples",
        f"at 27 and 85 C, with Z held at 0.85 V, on the {netlist} of the core. Each",
        "sample's two-point fit takes its Iz at 10 and 500 uA, and every figure is",
        "untrimmed unless it says so. The same seeds draw the same devices at both",
        "temperatures, so the last rows give how far each sample's fit moves when",
        "trimmed at 27 C and used at 85 C.",
        "",
        "Commands::",
        "",
    ]
    lines += ["   " + " ".join(runs[temperature][0]) for temperature in TEMPERATURES]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Unit",
        "     - Mean, 27 C",
        "     - Sigma, 27 C",
        "     - Mean, 85 C",
        "     - Sigma, 85 C",
    ]
    for name, (about, unit) in NAMES.items():
        lines += [f"   * - {about}", f"     - {unit}"]
        for temperature in TEMPERATURES:
            values = np.array([sample[name] for sample in runs[temperature][1]])
            lines += [f"     - {values.mean():.3g}", f"     - {values.std(ddof=1):.3g}"]
    for name in ("offset_na", "gain_err_pct"):
        about, unit = NAMES[name]
        cold, hot = (np.array([sample[name] for sample in runs[temperature][1]]) for temperature in TEMPERATURES)
        drift = hot - cold
        lines += [f"   * - change of the {about.split(' of the ')[0]} from 27 to 85 C", f"     - {unit}",
                  f"     - {drift.mean():.3g}", f"     - {drift.std(ddof=1):.3g}", "     -", "     -"]
    Path("doc/mismatch_range.rst").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
