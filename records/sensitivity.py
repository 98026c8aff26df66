"""Runs the sensitivity bench at tt on the schematic and writes
doc/sensitivity.rst: each MOSFET's threshold sensitivity of Iz/Ix - 1 at
10 uA, scaled by the kit's mismatch sigma for that device, and their sum in
quadrature."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

BENCH = "sensitivity"
OUT = Path("build/sensitivity")
STEP_MV = 1.0
KIT_MODELS = Path("sky130A/libs.tech/combined/continuous")
FIGURE = re.compile(r"^err_pct = (\S+)$")
SHIFT = re.compile(r"^shift (\S+) (\S+)$")
INSTANCE_PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
GAUSSIAN = re.compile(r"AGAUSS\([^)]*\)", re.IGNORECASE)
CELLS = ("sawlume.spice", "sawlume_core.spice", "ccii_fvf.spice", "ccii_zout.spice", "boost_amp.spice",
         "bias_mirrors.spice", "buffer.spice", "enable.spice")


class SensitivityError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    width: float
    length: float


# bench log

def read_shifts(text):
    """(Iz/Ix - 1 at the bias point in %, {device path: change in % for the step})."""
    reference = None
    shifts = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Error") or line.startswith("error"):
            raise SensitivityError(f"ngspice reported: {line}")
        match = FIGURE.match(line)
        if match:
            reference = number(match.group(1), line)
            continue
        if line.startswith("shift"):
            match = SHIFT.match(line)
            if not match:
                raise SensitivityError(f"unparsed line {line!r}")
            path = match.group(1).lower()
            if path in shifts:
                raise SensitivityError(f"{path} shifted twice")
            shifts[path] = number(match.group(2), line)
    if reference is None:
        raise SensitivityError("no err_pct at the bias point")
    if not shifts:
        raise SensitivityError("no device was shifted")
    return reference, shifts


def number(word, line):
    try:
        value = float(word)
    except ValueError as error:
        raise SensitivityError(f"unparsed value in {line!r}") from error
    if not math.isfinite(value):
        raise SensitivityError(f"non-finite value in {line!r}")
    return value


# netlists

def logical_lines(text):
    """SPICE lines with their + continuations joined and comments left out."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SensitivityError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(texts):
    """{name: [instance lines]} of every .subckt in the given netlists."""
    found = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                if current in found:
                    raise SensitivityError(f"subcircuit {current} defined twice")
                found[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                found[current].append(line)
    return found


def devices(texts, top):
    """{path below the top instance: Device} for every kit MOSFET under the cell top."""
    cells = subcircuits(texts)
    found = {}

    def walk(cell, prefix):
        if cell not in cells:
            raise SensitivityError(f"no subcircuit {cell}")
        for line in cells[cell]:
            words = line.split()
            first = INSTANCE_PARAMETER.search(line)
            positional = (line[:first.start()] if first else line).split()
            model = positional[-1].lower()
            instance = words[0].lower()
            if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
                parameters = {key.lower(): value for key, value in INSTANCE_PARAMETER.findall(line)}
                try:
                    width, length = float(parameters["w"]), float(parameters["l"])
                except (KeyError, ValueError) as error:
                    raise SensitivityError(f"no plain W and L on {line!r}") from error
                found[f"{prefix}{instance}.m{model}"] = Device(cell, instance[1:].upper(), model, width, length)
            elif model.startswith("sky130_fd_pr__"):
                continue
            else:
                walk(model, f"{prefix}{instance}.")

    walk(top.lower(), "")
    if not found:
        raise SensitivityError(f"no MOSFET under {top}")
    return found


# kit mismatch

def matching_constants(text):
    """{model: threshold matching constant in V um} from the kit's sw_mm_vth0_* parameters."""
    found = {}
    for match in re.finditer(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)", text):
        found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise SensitivityError("no sw_mm_vth0_ constant in the kit's global parameters")
    return found


def threshold_expressions(text, model):
    """The subcircuit parameters and the delvto expression of one kit MOSFET."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt") and line.split()[1].lower() == model]
    if len(starts) != 1:
        raise SensitivityError(f"{len(starts)} definitions of {model} in the kit's models")
    parameters, delvto = {}, None
    for line in lines[starts[0] + 1:]:
        lowered = line.lower()
        if lowered.startswith(".ends"):
            break
        if lowered.startswith(".param"):
            parameters.update((key.lower(), value) for key, value in INSTANCE_PARAMETER.findall(line[6:]))
        elif lowered.startswith("m"):
            for key, value in INSTANCE_PARAMETER.findall(line):
                if key.lower() == "delvto":
                    delvto = value
    if delvto is None:
        raise SensitivityError(f"{model} has no delvto in the kit's models")
    return parameters, delvto


class Scope(dict):
    """Names seen by a kit expression: the instance's W and L, the subcircuit's
    own parameters, the matching constants, the mismatch switches on and every
    other process parameter at zero, so that only the mismatch draw is left."""

    def __init__(self, parameters, constants, width, length, draw):
        super().__init__(w=width, l=length, mult=1.0, draw=draw, mismatch_factor=1.0, mc_mm_switch=1.0,
                         sqrt=math.sqrt, exp=math.exp, log=math.log, abs=abs, min=min, max=max)
        self.parameters = parameters
        self.constants = constants

    def __missing__(self, name):
        lowered = name.lower()
        if lowered != name:
            return self[lowered]
        if lowered in self.parameters:
            value = evaluate(self.parameters[lowered], self)
        elif lowered.startswith("sw_mm_vth0_"):
            model = lowered[len("sw_mm_vth0_"):]
            if model not in self.constants:
                raise SensitivityError(f"no matching constant for {model}")
            value = self.constants[model]
        elif lowered.startswith("sw_"):
            value = 0.0
        else:
            raise SensitivityError(f"unknown name {name} in a kit expression")
        self[lowered] = value
        return value


def evaluate(expression, scope):
    text = GAUSSIAN.sub("draw", expression.strip().strip("{}"))
    try:
        return float(eval(text, {"__builtins__": {}}, scope))
    except SensitivityError:
        raise
    except Exception as error:
        raise SensitivityError(f"cannot evaluate {expression!r}: {error}") from error


def threshold_sigma(model, width, length, fet_text, constants):
    """Sigma of the device's own threshold shift in V: its delvto at a unit
    mismatch draw less its delvto at none."""
    parameters, delvto = threshold_expressions(fet_text, model)
    drawn = evaluate(delvto, Scope(parameters, constants, width, length, 1.0))
    plain = evaluate(delvto, Scope(parameters, constants, width, length, 0.0))
    sigma = abs(drawn - plain)
    if not sigma > 0.0:
        raise SensitivityError(f"{model} has no threshold mismatch in the kit's models")
    return sigma


# budget

def budget(shifts, found, sigmas):
    """Rows of (path, device, sigma in mV, change in %/mV, sigma of Iz/Ix - 1 in %),
    largest first, and the sum in quadrature."""
    missing = sorted(set(found) - set(shifts))
    if missing:
        raise SensitivityError(f"not shifted by the bench: {', '.join(missing)}")
    unknown = sorted(set(shifts) - set(found))
    if unknown:
        raise SensitivityError(f"shifted by the bench but not in the netlists: {', '.join(unknown)}")
    rows = []
    for path, device in found.items():
        sigma_mv = 1e3 * sigmas[path]
        per_mv = shifts[path] / STEP_MV
        rows.append((path, device, sigma_mv, per_mv, abs(per_mv) * sigma_mv))
    rows.sort(key=lambda row: (-row[4], row[0]))
    total = math.sqrt(sum(row[4] ** 2 for row in rows))
    if not total > 0.0:
        raise SensitivityError("every device reads zero sensitivity")
    return rows, total


def table(rows, total, reference, command, kit_files):
    header = ("Cell", "Device", "Model", "W/L (um)", "Sigma Vth (mV)", "%/mV", "Sigma (%)", "Share (%)")
    body = [(device.cell, device.name, device.model.replace("sky130_fd_pr__", ""),
             f"{device.width:g}/{device.length:g}", f"{sigma_mv:.3f}", f"{per_mv:.3g}", f"{spread:.3g}",
             f"{100 * spread ** 2 / total ** 2:.3g}")
            for _, device, sigma_mv, per_mv, spread in rows]
    body.append(("total", "", "", "", "", "", f"{total:.3g}", "100"))
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def format_line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    lines = [
        "Mismatch sensitivity",
        "====================",
        "",
        "Written by ``records/sensitivity.py`` (``make sensitivity``) from the run",
        "below; do not edit. The sensitivity bench holds Ix at 10 uA and Z at",
        "0.85 V at tt on the schematic, raises each MOSFET's threshold by 1 mV",
        "through ``delvto`` in turn, and prints the change in Iz/Ix - 1. The kit's",
        "mismatch is a threshold shift of each device alone, so each change is",
        "scaled by that device's own threshold sigma and the products are summed",
        "in quadrature. The sigma is the kit's ``delvto`` expression for the model",
        "evaluated at the device's W and L for a unit mismatch draw, with the",
        "matching constants ``sw_mm_vth0_*`` of the kit's global parameters. Poly",
        "resistors and MIM capacitors also carry mismatch in the kit and are not",
        "in this sum. The device list is taken from the schematic netlists, and a",
        "device that the bench did not shift fails the record. Changes below",
        "about 1e-8 %/mV are at the resolution of the solver.",
        "",
        f"Iz/Ix - 1 at the bias point reads {reference:.4g} %, and the expected",
        f"sigma of Iz/Ix - 1 at 10 uA is {total:.3g} %.",
        "",
        "Command::",
        "",
        "   " + " ".join(command),
        "",
        "Kit files (under ``$PDK_ROOT``)::",
        "",
    ]
    lines += ["   " + str(path) for path in kit_files]
    lines += ["", rule, format_line(header), rule]
    lines += [format_line(line) for line in body] + [rule]
    return "\n".join(lines) + "\n"


def run(cores):
    command = ["signoff", "sim", "signoff/sawlume.toml", BENCH, "--corner", "tt", "--schematic", "--samples", "0",
               "-j", str(cores), "--out", str(OUT)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SensitivityError(f"signoff sim failed\n{result.stdout}{result.stderr}")
    log = OUT / "spec" / BENCH / "tt" / "run.log"
    if not log.exists():
        raise SensitivityError(f"no {log}")
    return command, log.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=1)
    parser.add_argument("--log", type=Path, help="read an earlier run's log instead of running the bench")
    parser.add_argument("--output", type=Path, default=Path("doc/sensitivity.rst"))
    args = parser.parse_args(argv)

    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        raise SensitivityError("PDK_ROOT is not set")
    kit_files = [KIT_MODELS / "models_global.spice", KIT_MODELS / "models_fet.spice"]
    try:
        global_text, fet_text = (Path(kit_root, path).read_text() for path in kit_files)
        texts = [Path("cells", name).read_text() for name in CELLS]
    except OSError as error:
        raise SensitivityError(str(error)) from error

    if args.log:
        command, log = ["python3", "records/sensitivity.py", "--log", str(args.log)], args.log.read_text()
    else:
        command, log = run(args.j)
    reference, shifts = read_shifts(log)
    found = devices(texts, "sawlume")
    constants = matching_constants(global_text)
    sigmas = {path: threshold_sigma(device.model, device.width, device.length, fet_text, constants)
              for path, device in found.items()}
    rows, total = budget(shifts, found, sigmas)
    args.output.write_text(table(rows, total, reference, command, kit_files))
    print(f"sigma_pct = {total:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SensitivityError as error:
        sys.exit(f"sensitivity: {error}")
