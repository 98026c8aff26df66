"""Output resistance at Z from an AC run. The bench holds Z with a DC
source carrying 1 V of AC and writes, for each Z voltage, the AC current
into the conveyor (iz) and into the baseline (izbase)."""

import argparse
import sys

import numpy as np

from measure.table import MeasureError, emit, need, read


def resistance(frequency, current):
    """1/|i| at the lowest frequency of the sweep, for 1 V of drive."""
    lowest = int(np.argmin(frequency))
    magnitude = abs(complex(current[lowest]))
    if magnitude == 0.0:
        raise MeasureError("no AC current at Z")
    return 1.0 / magnitude


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--baseline", action="store_true", help="the files also hold izbase")
    args = parser.parse_args(argv)

    own, base = [], []
    for path in args.files:
        table = read(path)
        frequency = need(table, "frequency", path).real
        own.append(resistance(frequency, need(table, "iz", path)))
        if args.baseline:
            base.append(resistance(frequency, need(table, "izbase", path)))

    emit("rz_mohm", min(own), 1e-6)
    if args.baseline:
        emit("rz_base_mohm", min(base), 1e-6)
        emit("ratio", min(own) / min(base))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"rz: {error}")
