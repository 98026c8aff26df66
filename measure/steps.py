"""Settled transfer error, buffer tracking and the X excursion of the
function bench. The bench steps the photodiode current through plateaus
and writes time, iph (the source's own value), ix, iz, v(x), v(z) and
v(out); each plateau is judged over the last part of its length, by its
mean and by its peak-to-peak ripple."""

import argparse
import sys

import numpy as np

from measure.table import MeasureError, columns, emit, read


def plateaus(time, level, least_length):
    """(start, end, level) for each run of constant nonzero source level."""
    found = []
    start = 0
    for index in range(1, len(time) + 1):
        if index < len(time) and np.isclose(level[index], level[start], rtol=1e-9, atol=1e-12):
            continue
        end = index - 1
        if level[start] > 0 and time[end] - time[start] >= least_length:
            found.append((time[start], time[end], level[start]))
        start = index
    return found


def samples(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples between {start:.3e} and {end:.3e} s")
    return values[inside]


def window_mean(time, values, start, end):
    return float(np.mean(samples(time, values, start, end)))


def judge(table, window, least_length, path=""):
    time, level, ix, iz, vx, vz, vout = columns(table, ["time", "iph", "ix", "iz", "v(x)", "v(z)", "v(out)"], path)

    steps = plateaus(time, level, least_length)
    if not steps:
        raise MeasureError(f"{path}: no plateau of {least_length:.3e} s or longer")

    errors, tracking, z_levels, ripples, buffer_ripples = [], [], [], [], []
    for start, end, value in steps:
        mean_ix = window_mean(time, ix, end - window, end)
        if abs(mean_ix / value - 1.0) > 0.02:
            raise MeasureError(f"{path}: Ix of {mean_ix:.4e} A on a plateau of {value:.4e} A")
        mean_iz = window_mean(time, iz, end - window, end)
        errors.append(abs(mean_iz / mean_ix - 1.0))
        tracking.append(abs(window_mean(time, vout - vz, end - window, end)))
        z_levels.append(window_mean(time, vz, end - window, end))

        # the ripple is judged against the settled Ix, because every solver step
        # moves the photodiode capacitor's share of the instantaneous ix
        ripples.append(np.ptp(samples(time, iz, end - window, end)) / mean_ix)
        buffer_ripples.append(np.ptp(samples(time, vout - vz, end - window, end)))

    first = steps[0][0]
    return {
        "err_pct": 100.0 * max(errors),
        "buf_mv": 1e3 * max(tracking),
        "ripple_pct": 100.0 * max(ripples),
        "buf_ripple_mv": 1e3 * max(buffer_ripples),
        "vx_peak_v": float(np.max(vx[time >= first])),
        "z_min_v": min(z_levels),
        "z_max_v": max(z_levels),
        "steps": len(steps),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--window", type=float, default=1e-6, help="averaging time at each plateau's end, s")
    parser.add_argument("--least", type=float, default=2e-6, help="shortest plateau judged, s")
    parser.add_argument("--expect", type=int, required=True, help="number of plateaus the stimulus has")
    args = parser.parse_args(argv)

    figures = judge(read(args.file), args.window, args.least, args.file)
    if figures["steps"] != args.expect:
        raise MeasureError(f"{figures['steps']} plateaus found, {args.expect} expected")
    for name in ("err_pct", "buf_mv", "ripple_pct", "buf_ripple_mv", "vx_peak_v", "z_min_v", "z_max_v"):
        emit(name, figures[name])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"steps: {error}")
