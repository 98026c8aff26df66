"""Draws the datasheet's plots from the bench folders of a signoff run."""

import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from figures import NETLISTS, FigureError, describe_run
from measure.loopgain import margin
from measure.table import MeasureError, columns, need, read

CORNERS = ("tt", "ss", "ff")
CORNER_COLORS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
CURRENTS_UA = (10, 500)
CURRENT_STYLES = {10: "-", 500: "--"}
VOLTAGE_STYLES = ("-", "--", ":", "-.")
LOOPS = {"pm_fvf": ("FVF", "tab:blue"), "pm_boost": ("gain boost", "tab:green"), "pm_buf": ("buffer", "tab:purple")}
GAIN_COLUMNS = ("ix_ua", "freq_hz", "transistor_db", "transistor_deg", "model_db", "model_deg")
Z_PORT_COLUMNS = ("ix_ua", "vz_v", "iz_ua", "rz_mohm")


class PlotError(Exception):
    pass


def read_csv(path, names):
    """{column: array} of the named columns of a comma-separated table with
    one header line; every field must be a finite number."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in csv.reader(handle) if line]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not lines:
        raise PlotError(f"{path}: empty file")
    header = [name.strip() for name in lines[0]]
    if missing := [name for name in names if name not in header]:
        raise PlotError(f"{path}: no column {', '.join(missing)}; has {','.join(header)}")
    if len(lines) < 2:
        raise PlotError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise PlotError(f"{path}:{number}: {len(line)} fields, the header names {len(header)}")
        try:
            values = [float(word) for word in line]
        except ValueError as error:
            raise PlotError(f"{path}:{number}: unparsed value ({error})") from None
        if not all(map(math.isfinite, values)):
            raise PlotError(f"{path}:{number}: non-finite value")
        rows.append(values)
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def at_current(table, ix_ua, scale, path):
    """The rows of one input current, sorted on the scale column."""
    chosen = np.isclose(table["ix_ua"], ix_ua, rtol=1e-6)
    if np.count_nonzero(chosen) < 2:
        raise PlotError(f"{path}: fewer than two rows at Ix = {ix_ua} uA")
    order = np.argsort(table[scale][chosen])
    return {name: values[chosen][order] for name, values in table.items()}


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def proxies(entries):
    return [Line2D([], [], color=color, linestyle=style, label=label) for label, color, style in entries]


def new_figure(rows=1, cols=1, **options):
    return plt.subplots(rows, cols, figsize=(6, 4), dpi=100, **options)


def finish(figure, note):
    """The footnote that names the run, and the layout above it."""
    lines = textwrap.wrap(note, 115)
    figure.text(0.01, 0.012, "\n".join(lines), fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.03 * len(lines), 1, 1))
    return figure


def unwrapped(degrees):
    return np.degrees(np.unwrap(np.radians(degrees)))


def transfer_error(run, name):
    figure, axis = new_figure()
    voltages = set()
    for corner in CORNERS:
        path = bench_folder(run, "xfer", corner) / "xfer.dat"
        table = read(path)
        ix, vz, error = (vector.real for vector in columns(table, ["ix", "vz", "err"], path))
        for index, level in enumerate(sorted(set(np.round(vz, 6)))):
            chosen = np.isclose(vz, level)
            if np.count_nonzero(chosen) < 2:
                raise PlotError(f"{path}: fewer than two points at Z = {level:g} V")
            order = np.argsort(ix[chosen])
            axis.plot(1e6 * ix[chosen][order], 100 * error[chosen][order], color=CORNER_COLORS[corner],
                      linestyle=VOLTAGE_STYLES[index % 4], marker=".", markersize=4, linewidth=1)
            voltages.add(level)

    axis.set_xscale("log")
    axis.set_xlim(9, 550)
    axis.set_xticks([10, 20, 50, 100, 200, 500], ["10", "20", "50", "100", "200", "500"])
    axis.axhline(0, color="0.6", linewidth=0.6)
    axis.set_xlabel("Ix (uA)")
    axis.set_ylabel("Iz/Ix - 1 (%)")
    axis.set_title("Transfer error", fontsize=10)
    axis.grid(True, linewidth=0.3)
    first = axis.legend(handles=proxies([(corner, CORNER_COLORS[corner], "-") for corner in CORNERS]),
                        loc="upper right", fontsize=7)
    axis.add_artist(first)
    axis.legend(handles=proxies([(f"Z {level:.2f} V", "0.3", VOLTAGE_STYLES[index % 4])
                                 for index, level in enumerate(sorted(voltages))]), loc="lower left", fontsize=7)
    return finish(figure, f"{name}, bench xfer, {NETLISTS['xfer']}")


def loop_gains(run, name):
    figure, (magnitude, phase) = new_figure(2, 1, sharex=True)
    for bench, (label, color) in LOOPS.items():
        folder = bench_folder(run, bench, "tt")
        for ix in CURRENTS_UA:
            path = folder / f"loop_{ix}e-6.dat"
            table = read(path)
            frequency = need(table, "frequency", path).real
            gain = need(table, "t", path)
            if not np.iscomplexobj(gain):
                raise PlotError(f"{path}: t is not complex")
            order = np.argsort(frequency)
            frequency, gain = frequency[order], gain[order]
            _, phase_margin = margin(frequency, gain)
            style = dict(color=color, linestyle=CURRENT_STYLES[ix], linewidth=1)
            magnitude.plot(frequency, 20 * np.log10(np.abs(gain)), label=f"{label}, {ix} uA, PM {phase_margin:.1f} deg", **style)
            phase.plot(frequency, np.degrees(np.unwrap(np.angle(gain))), **style)

    magnitude.set_xscale("log")
    magnitude.axhline(0, color="0.6", linewidth=0.6)
    phase.axhline(-180, color="0.6", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gains at tt", fontsize=10)
    phase.legend(*magnitude.get_legend_handles_labels(), fontsize=6, ncol=2, loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(True, linewidth=0.3)
    leaf = [bench for bench in LOOPS if NETLISTS[bench] == NETLISTS["pm_fvf"]]
    rest = [bench for bench in LOOPS if bench not in leaf]
    return finish(figure, f"{name}, benches {' and '.join(leaf)} on the {NETLISTS['pm_fvf']}, "
                          + ", ".join(f"{bench} on the {NETLISTS[bench]}" for bench in rest))


def current_gain(run, name):
    figure, axes = new_figure(2, 2, sharex=True)
    for corner in CORNERS:
        path = bench_folder(run, "model", corner) / "gain_response.csv"
        table = read_csv(path, GAIN_COLUMNS)
        for column, ix in enumerate(CURRENTS_UA):
            points = at_current(table, ix, "freq_hz", path)
            for kind, style in (("transistor", "-"), ("model", "--")):
                color = dict(color=CORNER_COLORS[corner], linestyle=style, linewidth=1)
                axes[0, column].plot(points["freq_hz"], points[f"{kind}_db"], **color)
                axes[1, column].plot(points["freq_hz"], unwrapped(points[f"{kind}_deg"]), **color)

    # the stop band is cut at -40 dB so that the -3 dB region stays readable
    for column, ix in enumerate(CURRENTS_UA):
        axes[0, column].set_ylim(bottom=max(axes[0, column].get_ylim()[0], -40))
        axes[0, column].set_title(f"Ix = {ix} uA", fontsize=9)
        axes[1, column].set_xlabel("frequency (Hz)")
    axes[0, 0].set_ylabel("Iz/Ix (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    for axis in axes.flat:
        axis.set_xscale("log")
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    entries = [(corner, CORNER_COLORS[corner], "-") for corner in CORNERS]
    entries += [("transistors", "0.3", "-"), ("model, two-pole fit", "0.3", "--")]
    axes[1, 0].legend(handles=proxies(entries), fontsize=6, loc="lower left")
    figure.suptitle("Current gain", fontsize=10)
    return finish(figure, f"{name}, bench model, {NETLISTS['model']}")


def output_resistance(run, name):
    figure, axis = new_figure()
    for corner in CORNERS:
        path = bench_folder(run, "model", corner) / "z_port.csv"
        table = read_csv(path, Z_PORT_COLUMNS)
        for ix in CURRENTS_UA:
            points = at_current(table, ix, "vz_v", path)
            if not np.all(points["rz_mohm"] > 0):
                raise PlotError(f"{path}: Rz is not positive at Ix = {ix} uA")
            axis.plot(points["vz_v"], points["rz_mohm"], color=CORNER_COLORS[corner],
                      linestyle=CURRENT_STYLES[ix], marker=".", markersize=4, linewidth=1)

    axis.set_yscale("log")
    axis.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("V(Z) (V)")
    axis.set_ylabel("Rz (MOhm)")
    axis.set_title("Z output resistance", fontsize=10)
    axis.grid(True, linewidth=0.3)
    entries = [(corner, CORNER_COLORS[corner], "-") for corner in CORNERS]
    entries += [(f"Ix = {ix} uA", "0.3", CURRENT_STYLES[ix]) for ix in CURRENTS_UA]
    axis.legend(handles=proxies(entries), fontsize=7, ncol=2)
    return finish(figure, f"{name}, bench model, {NETLISTS['model']}")


PLOTS = {"transfer_error": transfer_error, "loop_gains": loop_gains, "current_gain": current_gain,
         "rz": output_resistance}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff output folder, holding spec/BENCH/CORNER")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)

    if not (Path(args.run) / "spec").is_dir():
        raise PlotError(f"no folder {Path(args.run) / 'spec'}")
    name = describe_run(args.run)

    # every plot is drawn before any is written, so that a failed input leaves no partial set
    drawn = {}
    try:
        for stem, draw in PLOTS.items():
            drawn[stem] = draw(args.run, name)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for stem, figure in drawn.items():
            figure.savefig(out / f"{stem}.png", dpi=100)
    finally:
        plt.close("all")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, MeasureError, FigureError) as error:
        sys.exit(f"plots: {error}")
