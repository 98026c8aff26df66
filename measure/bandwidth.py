"""Current-gain bandwidth: the first frequency where |Iz/Iph| falls 3 dB
below its value at the lowest frequency of the sweep, where the gain must
be within 1 % of one with its sign."""

import argparse
import sys

import numpy as np

from measure.table import MeasureError, emit, need, read

GAIN_TOLERANCE = 0.01


def low_gain(frequency, gain):
    """The gain at the lowest frequency, which must be one within the tolerance."""
    value = complex(gain[int(np.argmin(frequency))])
    if not abs(value - 1.0) <= GAIN_TOLERANCE:
        raise MeasureError(f"current gain of {value:.4g} at the lowest frequency, not 1")
    return value


def corner(frequency, gain):
    magnitude = np.abs(gain)
    target = magnitude[0] / np.sqrt(2.0)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls 3 dB in the swept range")
    index = below[0]
    if index == 0:
        raise MeasureError("the sweep starts above the corner")
    upper, lower = magnitude[index - 1], magnitude[index]
    share = (np.log(upper) - np.log(target)) / (np.log(upper) - np.log(lower))
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--vector", default="gain")
    args = parser.parse_args(argv)

    table = read(args.file)
    frequency = need(table, "frequency", args.file).real
    gain = need(table, args.vector, args.file)
    dc = low_gain(frequency, gain)
    emit("bw_mhz", corner(frequency, gain), 1e-6)
    emit("gain_dc", dc.real)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"bandwidth: {error}")
