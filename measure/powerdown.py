"""Power-down, wake-up and absent-bias runs, one circuit copy a file. Every
copy starts in normal operation, and a run whose Iz is not within the
tolerance of Ix just before its first event is refused."""

import argparse
import sys

import numpy as np

from measure.startup import lit_current, settle_time
from measure.table import MeasureError, columns, emit, last_window, read


def crossings(time, signal, level):
    """(time, rising) for each crossing of level, at the first sample past it."""
    above = signal > level
    changes = np.nonzero(above[1:] != above[:-1])[0] + 1
    return [(float(time[index]), bool(above[index])) for index in changes]


def edges(time, signal, level, expected, path, name):
    """Times of the crossings of level, which must run exactly as expected."""
    found = crossings(time, signal, level)
    kinds = ["rise" if rising else "fall" for _, rising in found]
    if kinds != expected:
        seen = " then ".join(kinds) or "no crossing"
        raise MeasureError(f"{path}: {name} shows {seen} at {level:.3g}, {' then '.join(expected)} expected")
    return [moment for moment, _ in found]


def departure(time, signal, share, path, name):
    """First time that signal leaves its starting value by share of it."""
    moved = np.abs(signal - signal[0]) > share * abs(signal[0])
    if not np.any(moved):
        raise MeasureError(f"{path}: {name} never moves")
    return float(time[np.argmax(moved)])


def copy_before(time, ix, iz, event, window, tolerance, path):
    """Iz/Ix - 1 over the window that ends at the first event."""
    if event - window < time[0]:
        raise MeasureError(f"{path}: the first event comes {event:.3e} s into the run, before a settled window")
    before = (time >= event - window) & (time < event)
    if np.count_nonzero(before) < 3:
        raise MeasureError(f"{path}: fewer than three samples before the first event")
    error = float(np.mean(iz[before]) / np.mean(ix[before])) - 1.0
    if not abs(error) <= tolerance:
        raise MeasureError(f"{path}: Iz is {100 * error:+.3f} % from Ix before the first event, so the run did not "
                           "start in normal operation")
    return error


def settled_lit(time, table, start, window, tolerance, shunt, path):
    """The tail after start and the Ix settled in it, which must be the lit current."""
    tail = last_window(time, start, window, path)
    settled_ix = float(np.mean(table["ix"][tail]))
    expected = lit_current(float(np.mean(table["iph"][tail])), shunt, float(np.mean(table["supply"][tail])),
                           float(np.mean(table["vx"][tail])))
    if not abs(settled_ix / expected - 1.0) <= tolerance:
        raise MeasureError(f"{path}: settled Ix of {settled_ix:.4e} A, {expected:.4e} A lit")
    return tail, settled_ix


def settled_after(time, iz, target, start, tail, tolerance, path):
    settle = settle_time(time, iz, target, start, tolerance)
    if settle is None or start + settle >= time[tail][0]:
        raise MeasureError(f"{path}: Iz is not within {100 * tolerance:g} % of its settled level before the end of "
                           "the run")
    return settle


def powered_down(table, trigger, name, window, tolerance, least_run, path):
    """Figures of a run that starts in normal operation and powers down when
    trigger falls: the window at the end, the peak and final V(X), and the
    current into VDD and IBIAS there."""
    time, signal, iph, shunt, ix, iz, vx, idd, ibias = columns(
        table, ["time", trigger, "iph", "shunt", "ix", "iz", "vx", "idd", "ibias"], path)
    if time[-1] < least_run * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {time[-1]:.3e} s, before {least_run:.3e} s")

    edges(time, signal, 0.5 * signal[0], ["fall"], path, name)
    start = departure(time, signal, 0.01, path, name)
    error = copy_before(time, ix, iz, start, 0.5e-6, tolerance, path)

    tail = last_window(time, start, window, path, name)
    return {
        "vx_peak_v": float(np.max(vx)),
        "vx_end_v": float(np.mean(vx[tail])),
        "current_ua": 1e6 * float(np.mean((idd + ibias)[tail])),
        "iph_ua": 1e6 * float(np.mean(iph[tail])),
        "pd_shunt_ua": 1e6 * float(np.mean(shunt[tail])),
        "start_copy_pct": 100 * error,
    }


def fall(table, window, tolerance, least_run, path=""):
    found = powered_down(table, "en", "EN", window, tolerance, least_run, path)
    return {"vx_peak_v": found["vx_peak_v"], "pd_current_ua": found["current_ua"],
            **{key: found[key] for key in ("iph_ua", "pd_shunt_ua", "start_copy_pct")}}


def left_open(table, window, tolerance, least_run, path=""):
    found = powered_down(table, "hold", "the EN driver's switch", window, tolerance, least_run, path)
    return {"en_open_current_ua": found["current_ua"], "vx_open_v": found["vx_end_v"],
            "vx_open_peak_v": found["vx_peak_v"],
            **{key: found[key] for key in ("iph_ua", "pd_shunt_ua", "start_copy_pct")}}


def wake(table, dark, window, tolerance, shunt, path=""):
    time, supply, en, iph, ix, iz, vx, vz, vout = columns(
        table, ["time", "supply", "en", "iph", "ix", "iz", "vx", "vz", "vout"], path)

    _, rise = edges(time, en, 0.5 * supply[0], ["fall", "rise"], path, "EN")
    start = departure(time, en, 0.01, path, "EN")
    error = copy_before(time, ix, iz, start, 0.5e-6, tolerance, path)

    tail, settled_ix = settled_lit(time, table, rise, window, tolerance, shunt, path)
    if dark:
        # dark while the bias returns, and lit again later
        if not abs(np.interp(rise, time, iph)) <= 0.01 * float(np.mean(iph[tail])):
            raise MeasureError(f"{path}: the photodiode is lit when EN rises, so the copy is not dark")
        target = float(np.mean(iz[tail]))
    else:
        if np.ptp(iph) > 0.01 * np.max(np.abs(iph)):
            raise MeasureError(f"{path}: the photocurrent moves, so the copy is not lit throughout")
        target = settled_ix
    return {
        "wake_us": 1e6 * settled_after(time, iz, target, rise, tail, tolerance, path),
        "vx_peak_v": float(np.max(vx[time >= rise])),
        "out_z_mv": 1e3 * abs(float(np.mean((vout - vz)[tail]))),
        "start_copy_pct": 100 * error,
    }


def bias(table, window, tolerance, shunt, path=""):
    time, iref, ix, iz, vx, vz, vout = columns(table, ["time", "iref", "ix", "iz", "vx", "vz", "vout"], path)

    _, back = edges(time, iref, 0.5 * iref[0], ["fall", "rise"], path, "the IBIAS reference")
    start = departure(time, iref, 0.01, path, "the IBIAS reference")
    error = copy_before(time, ix, iz, start, 0.5e-6, tolerance, path)

    tail, settled_ix = settled_lit(time, table, back, window, tolerance, shunt, path)
    return {
        "settle_us": 1e6 * settled_after(time, iz, settled_ix, back, tail, tolerance, path),
        "vx_peak_v": float(np.max(vx)),
        "out_z_mv": 1e3 * abs(float(np.mean((vout - vz)[tail]))),
        "start_copy_pct": 100 * error,
    }


def worst_copy(results):
    """The start copy error of largest magnitude, with its sign."""
    return max((result["start_copy_pct"] for result in results), key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--shunt", type=float, default=10e6, help="photodiode shunt, Ohm")
    benches = parser.add_subparsers(dest="bench", required=True)

    falling = benches.add_parser("fall", help="EN falls with the photodiode lit")
    falling.add_argument("files", nargs="+", help="copies with EN driven")
    falling.add_argument("--open", required=True, help="the copy whose EN driver is disconnected")
    falling.add_argument("--window", type=float, default=5e-6, help="averaging time at the end, s")
    falling.add_argument("--least-run", type=float, default=30e-6, help="shortest run judged, s")

    waking = benches.add_parser("wake", help="EN falls and rises again")
    waking.add_argument("--lit", nargs="+", required=True, help="copies lit throughout")
    waking.add_argument("--dark", required=True, help="the copy dark while EN rises")
    waking.add_argument("--window", type=float, default=1e-6, help="averaging time at the end, s")

    absent = benches.add_parser("bias", help="the IBIAS reference leaves and returns with EN high")
    absent.add_argument("files", nargs="+")
    absent.add_argument("--window", type=float, default=1e-6, help="averaging time at the end, s")

    args = parser.parse_args(argv)

    if args.bench == "fall":
        driven = [fall(read(path), args.window, args.tolerance, args.least_run, path) for path in args.files]
        opened = left_open(read(args.open), args.window, args.tolerance, args.least_run, args.open)
        every = driven + [opened]
        emit("vx_peak_v", max(result["vx_peak_v"] for result in driven))
        emit("pd_current_ua", max(result["pd_current_ua"] for result in driven))
        emit("en_open_current_ua", opened["en_open_current_ua"])
        emit("vx_open_v", opened["vx_open_v"])
        emit("vx_open_peak_v", opened["vx_open_peak_v"])
        emit("iph_ua", max(result["iph_ua"] for result in every))
        emit("pd_shunt_ua", max(result["pd_shunt_ua"] for result in every))
        emit("start_copy_pct", worst_copy(every))

    elif args.bench == "wake":
        lit = [wake(read(path), False, args.window, args.tolerance, args.shunt, path) for path in args.lit]
        dark = wake(read(args.dark), True, args.window, args.tolerance, args.shunt, args.dark)
        every = lit + [dark]
        emit("wake_lit_us", max(result["wake_us"] for result in lit))
        emit("wake_dark_us", dark["wake_us"])
        emit("vx_peak_v", max(result["vx_peak_v"] for result in every))
        emit("out_z_mv", max(result["out_z_mv"] for result in every))
        emit("start_copy_pct", worst_copy(every))

    else:
        results = [bias(read(path), args.window, args.tolerance, args.shunt, path) for path in args.files]
        emit("vx_peak_v", max(result["vx_peak_v"] for result in results))
        emit("settle_us", max(result["settle_us"] for result in results))
        emit("out_z_mv", max(result["out_z_mv"] for result in results))
        emit("start_copy_pct", worst_copy(results))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"powerdown: {error}")
