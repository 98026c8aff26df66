"""Z shorted to VSS and released. Each file holds time, v(vdd), vc, iz, ix
and vshort (the bench switch's gate) for one photocurrent. The least of
VDD - V(VC) is taken over the whole run, and the settling from the switch's
release until Iz stays within the tolerance of the Ix settled at the end."""

import argparse
import sys

import numpy as np

from measure.startup import settle_time
from measure.table import MeasureError, columns, emit, last_window, read


def release(time, gate, supply):
    """The time at which the switch's gate falls back through half the supply."""
    high = gate > 0.5 * supply
    if not np.any(high):
        raise MeasureError("the bench switch never turns on")
    last = int(np.nonzero(high)[0][-1])
    if last == len(time) - 1:
        raise MeasureError("the bench switch is still on at the end of the run")
    return float(time[last + 1])


def judge(table, tolerance, window, path=""):
    time, supply, vc, iz, ix, gate = columns(table, ["time", "v(vdd)", "vc", "iz", "ix", "vshort"], path)
    start = release(time, gate, supply)
    tail = last_window(time, start, window, path, "release")
    settled_ix = float(np.mean(ix[tail]))
    if not settled_ix > 0:
        raise MeasureError(f"{path}: no photocurrent at the end of the run")
    settle = settle_time(time, iz, settled_ix, start, tolerance)
    if settle is None or start + settle >= time[-1] - window:
        raise MeasureError(f"{path}: Iz is not within {100 * tolerance:g} % of Ix before the end of the run")
    return {"vc_margin_mv": 1e3 * float(np.min(supply - vc)), "vc_over_mv": 1e3 * float(np.max(vc - supply)),
            "settle_us": 1e6 * settle}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--expect", type=int, help="number of photocurrents the bench runs")
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--window", type=float, default=0.5e-6, help="averaging time at the end, s")
    args = parser.parse_args(argv)
    if args.expect is not None and len(args.files) != args.expect:
        raise MeasureError(f"{len(args.files)} files, {args.expect} expected")

    results = [judge(read(path), args.tolerance, args.window, path) for path in args.files]
    emit("vc_margin_mv", min(result["vc_margin_mv"] for result in results))
    emit("vc_over_mv", max(result["vc_over_mv"] for result in results))
    emit("settle_us", max(result["settle_us"] for result in results))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"zshort: {error}")
