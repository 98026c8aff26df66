"""Phase margin and unity-gain frequency of a loop gain taken by double
injection. Each input file holds the frequency, the complex loop gain T of
one bias point and the two one-sided gains tv and ti that it is made from,
written by the bench."""

import argparse
import sys

import numpy as np

from measure.table import MeasureError, emit, need, read


def crossings(frequency, gain):
    """Every frequency where |T| passes through 1, with the phase margin there."""
    order = np.argsort(frequency)
    frequency, gain = frequency[order], gain[order]
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    if not gain[0].real > 0.0:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} deg, so the feedback is positive or the injection is reversed")
    found = []
    for index in range(len(frequency) - 1):
        above, below = magnitude[index], magnitude[index + 1]
        if (above - 1.0) * (below - 1.0) > 0 or above == below:
            continue
        # interpolate on log frequency and log magnitude
        share = np.log(above) / (np.log(above) - np.log(below))
        log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((float(np.exp(log_f)), float(180.0 + crossing_phase)))
    if not found:
        raise MeasureError("loop gain never falls through 1 in the swept range")
    for ugf, phase_margin in found:
        if not 0.0 < phase_margin <= 180.0:
            raise MeasureError(f"phase margin of {phase_margin:.1f} deg at {ugf:.3e} Hz is outside 0 to 180 deg")
    return found


def margin(frequency, gain):
    """The least phase margin over all unity crossings, and its frequency."""
    return min(crossings(frequency, gain), key=lambda pair: pair[1])


def check_injection(frequency, voltage_gain, current_gain):
    """(1 + tv)/(1 + ti) is the ratio of the driving side's impedance to the
    load side's at the break. At the top of the sweep both are capacitive, so
    a ratio with a negative real part means one injection source is reversed."""
    top = int(np.argmax(frequency))
    ratio = (1 + voltage_gain[top]) / (1 + current_gain[top])
    if not ratio.real > 0.0:
        raise MeasureError(f"impedance ratio at the break reads {ratio:.3g} at {frequency[top]:.3e} Hz, so an injection is reversed")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--vector", default="t")
    parser.add_argument("--expect", type=int, help="number of bias points the bench sweeps")
    args = parser.parse_args(argv)
    if args.expect is not None and len(args.files) != args.expect:
        raise MeasureError(f"{len(args.files)} loop-gain files, {args.expect} expected")

    worst = None
    for path in args.files:
        table = read(path)
        frequency = need(table, "frequency", path).real
        gain = need(table, args.vector, path)
        if not np.iscomplexobj(gain):
            raise MeasureError(f"{path}: {args.vector} is not complex")
        check_injection(frequency, need(table, "tv", path), need(table, "ti", path))
        ugf, phase_margin = margin(frequency, gain)
        if worst is None or phase_margin < worst[1]:
            worst = (ugf, phase_margin)

    emit("pm_deg", worst[1])
    emit("ugf_mhz", worst[0], 1e-6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loopgain: {error}")
