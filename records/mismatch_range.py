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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args(argv)

    command = ["signoff", "sim", "signoff/sawlume.toml", "mismatch_range", "--corner", "tt",
               "--samples", str(SAMPLES), "-j", str(args.j), "--out", str(OUT)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"mismatch_range: signoff sim failed\n{result.stdout}{result.stderr}")
    cells = tomllib.loads(Path("signoff/sawlume.toml").read_text()).get("cell", [])
    drawn = any(cell["name"] == "sawlume_core" and cell.get("layout") for cell in cells)
    netlist = "capacitance-only extraction of the drawn layout" if drawn else "schematic"

    logs = sorted((OUT / "spec" / "mismatch_range").glob("tt_sample_*/run.log"))
    if len(logs) != SAMPLES:
        sys.exit(f"mismatch_range: {len(logs)} sample logs, {SAMPLES} expected")
    samples = [figures(log) for log in logs]

    lines = [
        "Random error over the range",
        "===========================",
        "",
        "Written by ``records/mismatch_range.py`` (``make mismatch-range``); do not",
        f"edit. The mismatch_range bench ran at tt over {SAMPLES} fixed-seed mismatch samples,",
        f"with Z held at 0.85 V, on the {netlist} of the core. Each sample's two-point",
        "fit takes its Iz at 10 and 500 uA, and every figure is untrimmed unless it",
        "says so.",
        "",
        "Command::",
        "",
        "   " + " ".join(command),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Unit",
        "     - Mean",
        "     - Sigma",
    ]
    for name, (about, unit) in NAMES.items():
        values = np.array([sample[name] for sample in samples])
        lines += [f"   * - {about}", f"     - {unit}", f"     - {values.mean():.3g}", f"     - {values.std(ddof=1):.3g}"]
    Path("doc/mismatch_range.rst").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
