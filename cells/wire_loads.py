#!/usr/bin/env python3
"""Estimated wire loads for the leaf schematics.

Each net of a leaf cell gets one capacitor to VSS of
    2 fF + 1 fF for each device terminal on the net,
and a net that leaves the cell through a port gets 10 fF more, half of an
inter-block route of about 100 um of metal at 0.2 fF/um. Supplies get none.
The capacitors carry lvs_ignore=open, so the netlist written for LVS of a
drawn core never holds them. This script writes them into the .sch as
instances named Cw_<net>; --check only compares."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

LOCAL_FF = 2.0
TERMINAL_FF = 1.0
PORT_FF = 10.0
SUPPLIES = {"VDD", "VSS"}
ORIGIN_X, STEP_X, GAP_Y = 0, 100, 250
TAG = "pw_"


def netlist(schematic):
    rcfile = Path(__import__("os").environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    with tempfile.TemporaryDirectory() as folder:
        subprocess.run(
            ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
             "set undo_type memory; set top_is_subckt 1; set lvs_ignore 1", "-o", folder, str(schematic)],
            check=True, capture_output=True)
        return (Path(folder) / (schematic.stem + ".spice")).read_text()


def loads(text):
    """{net: capacitance in fF} from an LVS netlist (no wire loads in it)."""
    text = re.sub(r"\n\+", " ", text)
    ports, counts = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        kind = words[0][0].upper()
        if kind != "X":
            continue
        if "fet_" in line:
            nets = words[1:4]
        elif "res_" in line:
            nets = words[1:3]
        elif "cap_" in line:
            nets = words[1:3]
        else:
            raise SystemExit(f"unknown device line: {line}")
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    result = {}
    for net in sorted(set(counts) | set(ports)):
        if net in SUPPLIES:
            continue
        farads = LOCAL_FF + TERMINAL_FF * counts.get(net, 0) + (PORT_FF if net in ports else 0.0)
        result[net] = farads
    return result


def strip(lines):
    """The schematic without its wire-load group."""
    return [line for line in lines
            if "{name=Cw_" not in line and f"{{name={TAG}" not in line and not line.startswith("T {wire load")]


def lowest(lines):
    """The greatest y of any instance or text, where the group goes below."""
    ys = [float(line.split("}")[1].split()[1]) for line in lines if line.startswith(("C {", "T {"))]
    return int(max(ys, default=0.0))


def group(values, below):
    origin_y = below + GAP_Y
    lines = [f"T {{wire loads written by cells/wire_loads.py: {LOCAL_FF:g} fF + {TERMINAL_FF:g} fF a terminal, "
             f"+ {PORT_FF:g} fF on a port}} {ORIGIN_X} {origin_y - 80} 0 0 0.2 0.2 {{}}"]
    for index, (net, farads) in enumerate(values.items()):
        x = ORIGIN_X + STEP_X * index
        lines.append(f"C {{devices/capa.sym}} {x} {origin_y} 0 0 {{name=Cw_{net} value={farads:g}f m=1 lvs_ignore=open}}")
        lines.append(f"C {{devices/lab_pin.sym}} {x} {origin_y - 30} 0 0 {{name={TAG}{net}_p lab={net}}}")
        lines.append(f"C {{devices/lab_pin.sym}} {x} {origin_y + 30} 0 0 {{name={TAG}{net}_m lab=VSS}}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematics", nargs="+", type=Path)
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args(argv)

    stale = []
    for schematic in args.schematics:
        lines = schematic.read_text().splitlines()
        kept = strip(lines)
        wanted = kept + group(loads(netlist(schematic)), lowest(kept))
        if wanted != lines:
            stale.append(schematic)
            if not args.check:
                schematic.write_text("\n".join(wanted) + "\n")
    if args.check and stale:
        sys.exit("wire loads differ from the rule in: " + " ".join(map(str, stale)))


if __name__ == "__main__":
    main()
