"""Power-up settling. The bench ramps the supply, lights the photodiode
at the ramp's end and writes time, v(vdd), ix, iz, vx, vz and vout. The
peak of V(X) is taken from the ramp's end, once the photodiode is lit. The
window at the end of the run gives the settled figures and their
peak-to-peak ripple."""

import argparse
import sys

import numpy as np

from measure.table import MeasureError, columns, emit, last_window, read


def ramp_end(time, supply):
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply never rises")
    reached = np.nonzero(supply >= (1 - 1e-4) * final)[0]
    return float(time[reached[0]])


def settle_time(time, iz, target, start, tolerance):
    """Time after start from which |iz/target - 1| stays within tolerance, or
    None where Iz is outside it at the end of the run. The target is a settled
    current: the instantaneous ix carries the photodiode capacitance's share of
    every step of the solver, so it is not used."""
    after = time >= start
    outside = after & (np.abs(iz / target - 1.0) > tolerance)
    if outside[-1]:
        return None
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1] - start)


def lit_current(photocurrent, shunt, supply, vx):
    """Ix once lit: the photocurrent plus the shunt's current from VDD to X."""
    return photocurrent + (supply - vx) / shunt


def judge(table, tolerance, window, path="", photocurrent=10e-6, shunt=10e6):
    time, supply, ix, iz, vx, vz, vout = columns(table, ["time", "v(vdd)", "ix", "iz", "vx", "vz", "vout"], path)

    start = ramp_end(time, supply)
    tail = last_window(time, start, window, path, "ramp")
    settled_ix = float(np.mean(ix[tail]))
    expected_ix = lit_current(photocurrent, shunt, float(np.mean(supply[tail])), float(np.mean(vx[tail])))
    if abs(settled_ix / expected_ix - 1.0) > tolerance:
        raise MeasureError(f"{path}: settled Ix of {settled_ix:.4e} A, {expected_ix:.4e} A lit")
    # against its own settled Iz, so that a mismatch sample with an untrimmed
    # error above the tolerance still shows whether it started
    settled_iz = float(np.mean(iz[tail]))
    own = settle_time(time, iz, settled_iz, start, tolerance)
    if own is None:
        raise MeasureError(f"{path}: Iz still moves by more than the tolerance at the end of the run")
    figures = {"settle_own_us": 1e6 * own}
    copy = settle_time(time, iz, settled_ix, start, tolerance)
    if copy is not None:
        figures["settle_us"] = 1e6 * copy
    return figures | {
        "out_z_mv": 1e3 * abs(float(np.mean((vout - vz)[tail]))),
        "ripple_pct": 100.0 * float(np.ptp(iz[tail])) / settled_ix,
        "out_z_ripple_mv": 1e3 * float(np.ptp((vout - vz)[tail])),
        "vx_peak_v": float(np.max(vx[time >= start])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--window", type=float, default=1e-6, help="averaging time at the end, s")
    parser.add_argument("--suffix", default="", help="appended to each figure's name")
    parser.add_argument("--photocurrent", type=float, default=10e-6, help="lit photocurrent, A")
    parser.add_argument("--shunt", type=float, default=10e6, help="photodiode shunt, Ohm")
    args = parser.parse_args(argv)

    figures = judge(read(args.file), args.tolerance, args.window, args.file, args.photocurrent, args.shunt)
    if "settle_us" not in figures:
        print(f"startup: {args.file}: Iz is not within {100 * args.tolerance:g} % of Ix at the end of the run, "
              "so settle_us is not printed", file=sys.stderr)
    for name, value in figures.items():
        stem, unit = name.rsplit("_", 1)
        emit(f"{stem}{args.suffix}_{unit}", value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
