"""Runs the benches at every crossing of crossings.toml and writes the table
doc/crossings.rst from what signoff sim leaves in each run folder."""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("records/crossings.toml")
BENCHES = ["xfer", "rz", "bw", "pm_fvf", "pm_boost", "pm_buf", "pm_shunt", "idd", "func", "edges", "startup", "headroom",
           "shunt_trip", "z_short", "en_threshold", "pd_fall", "pd_wake", "pd_bias"]
OUT = Path("build/crossings")


def corners():
    return [corner for corner in tomllib.loads(CONFIG.read_text())["corner"]]


def run(corner, cores):
    folder = OUT / corner
    command = ["signoff", "sim", str(CONFIG), *BENCHES, "--corner", corner, "--samples", "0",
               "-j", str(cores), "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{corner}.log").write_text(result.stdout + result.stderr)
    return folder / "spec"


def abouts():
    """{row name: about} of every row the configuration and its limits hold."""
    found = {}
    for path in (Path("signoff/sawlume.limits.toml"), Path("signoff/sawlume.toml")):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found[row["name"]] = row.get("about", row["name"])
    return found


def table_rows(table):
    """{row about: (worst, unit, status)} from signoff's table.md, read as it stands."""
    found = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise SystemExit(f"crossings: {table}: unparsed line {line!r}")
        found[cells[0].replace("\\|", "|")] = (cells[2], cells[3], cells[7])
    return found


def collect(spec, about):
    table = spec / "table.md"
    if not table.exists():
        return None
    rows = table_rows(table)
    return {name: rows[text] for name, text in about.items() if text in rows}


def describe(corner):
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        parts.append(f"passives {corner['res']}")
    return ", ".join(parts)


def write(results, names, command):
    lines = [
        "Crossings",
        "=========",
        "",
        "Written by ``records/crossings.py`` from the run below; do not edit. Each",
        "cell is the worst figure that ``signoff sim`` gave for the row at that",
        "crossing, over the supply, temperature and window points of the row's",
        "own ``at`` (which take the place of the crossing's supply and",
        "temperature), followed by signoff's own status for it. Decks that",
        "include the core simulate its extracted layout beside the buffer's",
        "schematic, which is why that status reads \"on the schematic\". A row",
        "with no figure had no result at that crossing, and the run's log in",
        "build/crossings names the cause. Mismatch rows are left out",
        "(``--samples 0``).",
        "",
        "Command::",
        "",
        f"   {command}",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
    ]
    for corner in results:
        lines.append(f"     - {corner['name']} ({describe(corner)})")
    for name in names:
        lines.append(f"   * - {name}")
        for corner in results:
            found = corner["found"]
            if found is None or name not in found:
                lines.append("     - no result")
                continue
            worst, unit, status = found[name]
            lines.append(f"     - {worst} {unit}, {status}" if worst else f"     - {status}")
    Path("doc/crossings.rst").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--reuse", action="store_true", help="read the last run's folders again")
    args = parser.parse_args(argv)

    OUT.mkdir(parents=True, exist_ok=True)
    about = abouts()
    results, names = [], []
    for corner in corners():
        spec = OUT / corner["name"] / "spec" if args.reuse else run(corner["name"], args.j)
        found = collect(spec, about)
        results.append({**corner, "found": found})
        if found is not None:
            names += [name for name in found if name not in names]
    if not names:
        sys.exit("crossings: no run gave a result")
    write(results, names, f"make crossings  (python3 records/crossings.py -j {args.j})")
    failed = [corner["name"] for corner in results if corner["found"] is None]
    if failed:
        sys.exit("crossings: no result at " + ", ".join(failed))


if __name__ == "__main__":
    main()
