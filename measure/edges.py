"""Copy of the photocurrent's edges on the edge bench. The bench steps the
photodiode between two levels with edges of several lengths and writes time,
iph (the source's own value), ix, iz, v(x) and v(z). Each edge is judged
against the settled Ix of the plateau that follows it."""

import argparse
import sys

import numpy as np

from measure.steps import plateaus, window_mean
from measure.table import MeasureError, columns, emit, read


def settle_time(time, iz, settled, start, end, tolerance):
    """Time from start until iz stays within tolerance of settled, up to end."""
    inside = (time >= start) & (time <= end)
    outside = inside & (np.abs(iz / settled - 1.0) > tolerance)
    if not np.any(outside):
        return 0.0
    return float(np.max(time[outside]) - start)


def judge(table, window, least_length, tolerance, path=""):
    time, level, ix, iz, vx, vz = columns(table, ["time", "iph", "ix", "iz", "v(x)", "v(z)"], path)

    steps = plateaus(time, level, least_length)
    if len(steps) < 2:
        raise MeasureError(f"{path}: {len(steps)} plateau(s) of {least_length:.3e} s or longer, so no edge")

    rising, falling, settling = [], [], []
    for (_, before_end, before), (after_start, after_end, after) in zip(steps, steps[1:]):
        if np.isclose(before, after):
            raise MeasureError(f"{path}: two plateaus at {after:.4e} A meet without an edge")
        settled = window_mean(time, ix, after_end - window, after_end)
        if abs(settled / after - 1.0) > 0.02:
            raise MeasureError(f"{path}: Ix of {settled:.4e} A on a plateau of {after:.4e} A")

        # from the edge's start to the end of the plateau after it
        span = (time >= before_end) & (time <= after_end)
        if after > before:
            rising.append(float(np.max(iz[span])) / settled - 1.0)
        else:
            falling.append(1.0 - float(np.min(iz[span])) / settled)
        settling.append(settle_time(time, iz, settled, after_start, after_end - window, tolerance))

    if not rising or not falling:
        raise MeasureError(f"{path}: {len(rising)} rising and {len(falling)} falling edges; both kinds are needed")

    first = steps[0][0]
    run = time >= first
    return {
        "rise_over_pct": 100.0 * max(rising),
        "fall_under_pct": 100.0 * max(falling),
        "z_least_v": float(np.min(vz[run])),
        "z_most_v": float(np.max(vz[run])),
        "settle_us": 1e6 * max(settling),
        "vx_peak_v": float(np.max(vx[run])),
        "edges": len(steps) - 1,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--window", type=float, default=1e-6, help="averaging time at each plateau's end, s")
    parser.add_argument("--least", type=float, default=2e-6, help="shortest plateau judged, s")
    parser.add_argument("--tolerance", type=float, default=0.01, help="settling band as a fraction of the settled Ix")
    parser.add_argument("--expect", type=int, required=True, help="number of edges the stimulus has")
    args = parser.parse_args(argv)

    figures = judge(read(args.file), args.window, args.least, args.tolerance, args.file)
    if figures["edges"] != args.expect:
        raise MeasureError(f"{figures['edges']} edges found, {args.expect} expected")
    for name in ("rise_over_pct", "fall_under_pct", "z_least_v", "z_most_v", "settle_us", "vx_peak_v"):
        emit(name, figures[name])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"edges: {error}")
