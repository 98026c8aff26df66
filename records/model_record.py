"""The behavioural model alone over the range at tt, ss and ff, with the
parameters that the model bench fits at each corner, written to
doc/model_record.rst."""

import argparse
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import modelfit  # noqa: E402
from measure.table import MeasureError, columns, read  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/model_record")
OSDI = ROOT / "build" / "model" / "sawlume.osdi"
CORNERS = ("tt", "ss", "ff")
TIMEOUT = 300

LOW = 10e-6
HIGH = 500e-6
CURRENTS = 200
Z_VOLTAGES = (0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00)
Z_MISS = 1e-3

STEPS = ((10e-6, 50e-6), (50e-6, 200e-6), (200e-6, 500e-6), (500e-6, 10e-6), (10e-6, 500e-6))
EDGE = 100e-9
PLATEAU = 5e-6
WINDOW = 1e-6
TIMESTEP = 1e-9
TOLERANCE = 0.01

# ngspice prints these for a failed analysis, a bad alter or a vector it cannot find,
# and goes on with exit code 0, so every log is read for them
TROUBLE = re.compile(r"error|warning|abort|too small|singular|cannot|not available|no such|invalid", re.IGNORECASE)
PLACEHOLDER = re.compile(r"\$[A-Z][A-Z_]*")
CARD = re.compile(r"^\.model\s+sawlume_fit\s+sawlume_ccii\s+(.+)$")
# the settings that signoff gives its own ngspice runs, so that the kit reads the same here
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

PARAMETERS = {
    "vos": ("X - Y with no photocurrent", "mV", 1e3),
    "rx10": ("X-port resistance at 10 uA", "Ohm", 1.0),
    "rx500": ("X-port resistance at 500 uA", "Ohm", 1.0),
    "iy": ("current into Y", "nA", 1e9),
    "gain": ("current gain dIz/dIx", "", 1.0),
    "ioff": ("Iz extrapolated to Ix = 0", "nA", 1e9),
    "rz10": ("Z-port resistance at 10 uA", "MOhm", 1e-6),
    "rz500": ("Z-port resistance at 500 uA", "MOhm", 1e-6),
    "fn10": ("natural frequency of the pole pair at 10 uA", "MHz", 1e-6),
    "q10": ("quality factor of the pole pair at 10 uA", "", 1.0),
    "fn500": ("natural frequency of the pole pair at 500 uA", "MHz", 1e-6),
    "q500": ("quality factor of the pole pair at 500 uA", "", 1.0),
    "idd": ("supply current, bias only", "mA", 1e3),
    "rbias": ("IBIAS pin voltage over its current", "kOhm", 1e-3),
}


# inputs from the model bench

def model_card(path):
    """{parameter: value} from the one .model line of a model card."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) != 1:
        raise MeasureError(f"{path}: {len(lines)} lines, one .model line expected")
    match = CARD.match(lines[0])
    if not match:
        raise MeasureError(f"{path}: unparsed line {lines[0]!r}")
    found = {}
    for word in match.group(1).split():
        name, equals, value = word.partition("=")
        if not equals or name not in PARAMETERS or name in found:
            raise MeasureError(f"{path}: unparsed word {word!r}")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed value in {word!r}") from error
        if not np.isfinite(found[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def corner_conditions(path):
    """Supply, temperature and passives of the corner that a header sets."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    supply = re.findall(r"^\.param vdd=(\S+)$", text, re.MULTILINE)
    temperature = re.findall(r"^\.temp (\S+)$", text, re.MULTILINE)
    passives = set(re.findall(r"/rescap/res_([a-z]+)__cap_([a-z]+)(?:__lin)?\.spice$", text, re.MULTILINE))
    if len(supply) != 1 or len(temperature) != 1 or len(passives) != 1:
        raise MeasureError(f"{path}: expected one supply, one temperature and one passives corner")
    resistors, capacitors = passives.pop()
    try:
        return {"vdd": float(supply[0]), "temp": float(temperature[0]), "res": resistors, "cap": capacitors}
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed supply or temperature") from error


# measurements

def transfer(table, path=""):
    """Worst |Iz/Ix - 1| at each Z voltage and over all of them, with the
    photocurrent (and Z) at which each lies."""
    iph, ix, iz, vz, z = columns(table, ["iph", "ix", "iz", "vz", "z"], path)
    if len(ix) != CURRENTS * len(Z_VOLTAGES):
        raise MeasureError(f"{path}: {len(ix)} points, {CURRENTS * len(Z_VOLTAGES)} expected")
    if not np.all(ix > 0):
        raise MeasureError(f"{path}: Ix is not positive at every point")
    miss = float(np.max(np.abs(z - vz)))
    if miss > Z_MISS:
        raise MeasureError(f"{path}: Z is {1e3 * miss:.3g} mV from its wanted voltage")

    error = iz / ix - 1
    by_z = {}
    for voltage in Z_VOLTAGES:
        rows = np.flatnonzero(np.abs(vz - voltage) < 1e-6)
        if len(rows) != CURRENTS:
            raise MeasureError(f"{path}: {len(rows)} points at Z = {voltage:.2f} V, {CURRENTS} expected")
        if not (np.isclose(iph[rows].min(), LOW, rtol=1e-6) and np.isclose(iph[rows].max(), HIGH, rtol=1e-6)):
            raise MeasureError(f"{path}: the photocurrent at Z = {voltage:.2f} V does not span 10 to 500 uA")
        worst = rows[np.argmax(np.abs(error[rows]))]
        by_z[voltage] = {"worst_pct": 100 * abs(float(error[worst])), "signed_pct": 100 * float(error[worst]),
                         "iph": float(iph[worst])}
    overall = max(by_z, key=lambda voltage: by_z[voltage]["worst_pct"])
    return {"by_z": by_z, "worst_pct": by_z[overall]["worst_pct"], "worst_iph": by_z[overall]["iph"],
            "worst_z": overall, "z_miss_v": miss}


def edges(time, level):
    """(start, end, before, after) of every change of the source's own level."""
    moving = ~np.isclose(level[1:], level[:-1], rtol=1e-9, atol=1e-12)
    found = []
    index = 0
    while index < len(moving):
        if not moving[index]:
            index += 1
            continue
        first = index
        while index < len(moving) and moving[index]:
            index += 1
        found.append((float(time[first]), float(time[index]), float(level[first]), float(level[index])))
    return found


def window_mean(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples between {start:.4e} and {end:.4e} s")
    return float(np.mean(values[inside]))


def settling(time, iz, start, end, final, tolerance=TOLERANCE):
    """Time from start until Iz stays within tolerance of final, interpolated
    between the last sample outside the band and the next."""
    inside = (time >= start) & (time <= end)
    t, excess = time[inside], np.abs(iz[inside] - final) - tolerance * abs(final)
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        raise MeasureError(f"Iz is already within {100 * tolerance:g} % of its final value at {start:.4e} s")
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"Iz is not within {100 * tolerance:g} % of its final value by {end:.4e} s")
    share = excess[last] / (excess[last] - excess[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - start)


def overshoot(time, iz, start, end, initial, final):
    """Peak of Iz beyond its final value, in the step's direction, in % of the step."""
    step = final - initial
    if step == 0:
        raise MeasureError(f"no step of Iz at {start:.4e} s")
    inside = (time >= start) & (time <= end)
    beyond = float(np.max(np.sign(step) * (iz[inside] - final)))
    return 100 * beyond / abs(step) if beyond > 0 else 0.0


def step_response(table, path="", window=WINDOW, tolerance=TOLERANCE):
    """Settling time and overshoot of every step of the photocurrent. Each
    final value is the mean of Iz over the last window before the next edge
    (or the run's end), and Iz must have settled before that window."""
    time, iph, iz = columns(table, ["time", "iph", "iz"], path)
    found = edges(time, iph)
    if not found:
        raise MeasureError(f"{path}: the photocurrent never steps")
    results = []
    for index, (start, end, before, after) in enumerate(found):
        stop = found[index + 1][0] if index + 1 < len(found) else float(time[-1])
        if stop - end < 2 * window:
            raise MeasureError(f"{path}: the level after {start:.4e} s is shorter than twice the window")
        initial = window_mean(time, iz, start - window, start)
        final = window_mean(time, iz, stop - window, stop)
        settle = settling(time, iz, start, stop, final, tolerance)
        if start + settle > stop - window:
            raise MeasureError(f"{path}: Iz settles inside the window that gives its final value at {start:.4e} s")
        results.append({"from": before, "to": after, "settle_s": settle,
                        "overshoot_pct": overshoot(time, iz, start, stop, initial, final)})
    return results


def check_steps(results, path=""):
    """The steps found must be the stimulus's, in its order."""
    levels = [(result["from"], result["to"]) for result in results]
    if len(levels) != len(STEPS) or not np.allclose(levels, STEPS, rtol=1e-6, atol=0):
        raise MeasureError(f"{path}: steps {levels} found, {list(STEPS)} expected")
    return results


# simulation

def check_log(text, name):
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise MeasureError(f"{name}: {'; '.join(trouble[:3])}")


def write_deck(template, folder, names):
    text = (ROOT / "records" / template).read_text()
    for name in sorted(names, key=len, reverse=True):
        text = text.replace(f"${name}", str(names[name]))
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise MeasureError(f"{template}: nothing given for {', '.join(left)}")
    deck = folder / template
    deck.write_text(text)
    return deck


def simulate(deck):
    folder = deck.parent
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise MeasureError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{deck.name} ran past {TIMEOUT} s") from error
    output = run.stdout + run.stderr
    (folder / (deck.stem + ".log")).write_text(output)
    if run.returncode != 0:
        trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
        raise MeasureError(f"{deck.name} exit {run.returncode}: {'; '.join(trouble[:3])}")
    check_log(output, deck.name)


def stimulus():
    """PWL points of the photocurrent and the run's length."""
    for (_, after), (before, _) in zip(STEPS, STEPS[1:]):
        if after != before:
            raise MeasureError("each step must start where the one before it ends")
    points = [(0.0, STEPS[0][0])]
    for index, (before, after) in enumerate(STEPS):
        start = PLATEAU * (index + 1)
        points += [(start, before), (start + EDGE, after)]
    stop = points[-1][0] + PLATEAU
    points.append((stop, STEPS[-1][1]))
    return " ".join(f"{time:.6g} {current:.6g}" for time, current in points), stop


def prepare(corner, params):
    source = params / corner
    header, card = source / "header.spice", source / "model_card.spice"
    for path in (header, card):
        if not path.is_file():
            raise MeasureError(f"{path} is missing; the model bench did not leave it")
    folder = OUT / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    pwl, stop = stimulus()
    names = {
        "HEADER": header.resolve(),
        "CARD": card.resolve(),
        "ROOT": ROOT,
        "OSDI": OSDI,
        "CURRENTS": CURRENTS,
        "VOLTAGES": len(Z_VOLTAGES),
        "Z_LIST": " ".join(f"{voltage:.2f}" for voltage in Z_VOLTAGES),
        "LOW": f"{LOW:g}",
        "HIGH": f"{HIGH:g}",
        "PWL": pwl,
        "STEP": f"{TIMESTEP:g}",
        "STOP": f"{stop:.6g}",
    }
    return {
        "parameters": model_card(card),
        "conditions": corner_conditions(header),
        "bench_pct": modelfit.transfer(source / "model_transfer.dat"),
        "decks": {part: write_deck(template, folder, names)
                  for part, template in (("transfer", "model_transfer.sp"), ("steps", "model_steps.sp"))},
    }


def measure(part, deck):
    simulate(deck)
    if part == "transfer":
        path = deck.parent / "transfer.dat"
        return transfer(read(path), path)
    path = deck.parent / "steps.dat"
    return check_steps(step_response(read(path), path), path)


# document

def number(value, digits=3):
    return f"{value:.{digits}g}"


def paragraph(text):
    return textwrap.wrap(text, 80) + [""]


def describe(corner, conditions):
    if conditions["res"] == conditions["cap"]:
        passives = "passives typical" if conditions["res"] == "typical" else (
            f"resistors and capacitors {conditions['res']}")
    else:
        passives = f"resistors {conditions['res']} and capacitors {conditions['cap']}"
    return f"{corner} ({conditions['vdd']:g} V, {conditions['temp']:g} C, {passives})"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return lines + [""]


def transfer_rows(corners, results):
    rows = []
    for voltage in Z_VOLTAGES:
        row = [f"{voltage:.2f}"]
        for corner in CORNERS:
            found = results[corner].get("transfer")
            if found:
                figures = found["by_z"][voltage]
                row += [number(figures["worst_pct"]), number(1e6 * figures["iph"])]
            else:
                row += ["failed", ""]
        rows.append(row)
    row = ["every Z"]
    for corner in CORNERS:
        found = results[corner].get("transfer")
        row += ([number(found["worst_pct"]), f"{number(1e6 * found['worst_iph'])} at {found['worst_z']:.2f} V"]
                if found else ["failed", ""])
    rows.append(row)
    row = ["model bench's 18 points"]
    for corner in CORNERS:
        row += [number(corners[corner]["bench_pct"]), ""]
    return rows + [row]


def step_rows(results):
    rows = []
    for index, (before, after) in enumerate(STEPS):
        row = [f"{1e6 * before:g} to {1e6 * after:g}"]
        for corner in CORNERS:
            found = results[corner].get("steps")
            row += ([number(1e9 * found[index]["settle_s"]), f"{found[index]['overshoot_pct']:.3f}"]
                    if found else ["failed", ""])
        rows.append(row)
    return rows


def write(path, commands, netlist, corners, results, failures):
    lines = ["Behavioural model over the range", "================================", ""]
    lines += paragraph(
        "Written by ``records/model_record.py`` (``make model-record``), and must not be edited. "
        "Every figure below is the behavioural model's and none is the transistors'. The model is "
        "``sawlume_ccii`` with the parameters that the model bench fitted from the "
        f"{netlist} at the same corner, simulated alone in ngspice on the bench's photodiode, "
        "Y source, IBIAS source and res_high_po load, with 1 pF on Z as on the model bench. The "
        "corners are " + ", ".join(describe(corner, corners[corner]["conditions"]) for corner in CORNERS)
        + ". The decks are written into each corner's folder from ``records/model_transfer.sp`` "
        "and ``records/model_steps.sp``.")
    lines += ["Commands::", ""] + ["   " + command for command in commands] + [""]

    lines += ["Transfer", "--------", ""]
    lines += paragraph(
        f"The photocurrent takes {CURRENTS} values, spaced logarithmically from 10 to 500 uA, at "
        f"each Z voltage from {Z_VOLTAGES[0]:.2f} to {Z_VOLTAGES[-1]:.2f} V in 0.05 V steps. The "
        "load's reference is set from a twin of the load and then corrected once from the Z "
        "voltage of the first solution. Ix is measured entering X, so it includes the "
        "photodiode shunt's current. Each row gives the largest magnitude of Iz/Ix - 1 and the photocurrent "
        "at which it lies. The last row is the model bench's own figure (``xfer_err_pct``, six "
        "currents at 0.7, 0.85 and 1.0 V, printed to six digits) from the same run.")
    header = ["Z (V)"]
    for corner in CORNERS:
        header += [f"{corner} worst (%)", f"{corner} at Iph (uA)"]
    lines += table(header, transfer_rows(corners, results))
    held = [results[corner]["transfer"]["z_miss_v"] for corner in CORNERS if "transfer" in results[corner]]
    if held:
        lines += paragraph(f"Z was within {number(1e6 * max(held), 2)} uV of its wanted voltage at every point.")

    levels = [f"{1e6 * current:g}" for current in [STEPS[0][0]] + [after for _, after in STEPS]]
    levels = ", ".join(levels[:-1]) + " and " + levels[-1]
    lines += ["Step response", "-------------", ""]
    lines += paragraph(
        f"The photocurrent steps through {levels} uA with {1e9 * EDGE:g} ns edges and "
        f"{1e6 * PLATEAU:g} us at each level, and the load returns Z to 1.0 V. Settling is the "
        f"time from the start of an edge until Iz stays within {100 * TOLERANCE:g} % of its final "
        f"value, the mean over the last {1e6 * WINDOW:g} us of the level. Overshoot is the peak of "
        "Iz beyond that final value, in % of the step. The model has no X shunt and no "
        "large-signal limits, so these figures are the response of its two small-signal poles "
        "alone.")
    if any("steps" in results[corner] for corner in CORNERS):
        header = ["Step (uA)"]
        for corner in CORNERS:
            header += [f"{corner} settling (ns)", f"{corner} overshoot (%)"]
        lines += table(header, step_rows(results))
    else:
        lines += paragraph("No corner gave a step response (see `Failed runs`_).")

    lines += ["Parameters", "----------", ""]
    lines += paragraph("The parameters as the model bench wrote them into each corner's model card.")
    rows = [[f"``{name}``", about, unit] + [f"{scale * corners[corner]['parameters'][name]:.6g}" for corner in CORNERS]
            for name, (about, unit, scale) in PARAMETERS.items()]
    lines += table(["Parameter", "Meaning", "Unit", *CORNERS], rows)

    if failures:
        lines += ["Failed runs", "-----------", ""]
        lines += paragraph(
            "These runs gave no figure, and the record ended with an error. The first lines "
            "that ngspice or the reader gave for each are quoted.")
        lines += table(["Corner", "Run", "Cause"], [[corner, part, f"``{cause}``"] for corner, part, cause in failures])
    Path(path).write_text("\n".join(lines).rstrip("\n") + "\n")


def netlist_of_core():
    cells = tomllib.loads((ROOT / "signoff" / "sawlume.toml").read_text()).get("cell", [])
    drawn = any(cell["name"] == "sawlume_core" and cell.get("layout") for cell in cells)
    core = "capacitance-only extraction of the drawn core" if drawn else "schematic of the core"
    return f"{core} beside the buffer's schematic"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="cores, and ngspice runs at once")
    args = parser.parse_args(argv)

    if not OSDI.is_file():
        sys.exit(f"model_record: {OSDI} is missing; make model builds it")
    OUT.mkdir(parents=True, exist_ok=True)
    params = OUT / "params"
    bench = ["signoff", "sim", "signoff/sawlume.toml", "model", "--corner", ",".join(CORNERS),
             "-j", str(args.j), "--out", str(params)]
    result = subprocess.run(bench, capture_output=True, text=True)
    (OUT / "params.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"model_record: the model bench failed\n{result.stdout}{result.stderr}")

    try:
        corners = {corner: prepare(corner, params / "spec" / "model") for corner in CORNERS}
    except MeasureError as error:
        sys.exit(f"model_record: {error}")

    jobs = [(corner, part, deck) for corner in CORNERS for part, deck in corners[corner]["decks"].items()]
    results = {corner: {} for corner in CORNERS}
    failures = []
    with ThreadPoolExecutor(max_workers=max(args.j, 1)) as pool:
        futures = [(corner, part, pool.submit(measure, part, deck)) for corner, part, deck in jobs]
        for corner, part, future in futures:
            try:
                results[corner][part] = future.result()
            except MeasureError as error:
                failures.append((corner, part, str(error)))

    commands = [" ".join(bench)]
    for corner in CORNERS:
        for deck in corners[corner]["decks"].values():
            commands.append(f"cd {OUT / corner} && ngspice -b {deck.name}")
    write(ROOT / "doc" / "model_record.rst", commands, netlist_of_core(), corners, results, failures)
    if failures:
        sys.exit("model_record: " + "\n".join(f"{corner} {part}: {cause}" for corner, part, cause in failures))


if __name__ == "__main__":
    main()
