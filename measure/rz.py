"""Output resistance and DC copy at Z. The bench holds Z with a DC source
carrying 1 V of AC and writes, for each Z voltage, the AC current into Z of
the conveyor (iz), of its twin wired from the leaf cells (iz_leaf), of that
twin's super-cascode side alone (iz_supercascode) and of the baseline
(izbase). A DC table holds Ix and Iz of each circuit at Z = 0.85 V."""

import argparse
import sys

import numpy as np

from measure.table import MeasureError, emit, need, read


def resistance(frequency, current):
    """1/Re(i) at the lowest frequency of the sweep, for 1 V of drive and i
    the current into Z."""
    lowest = int(np.argmin(frequency))
    admittance = complex(current[lowest])
    if not admittance.real > 0.0:
        raise MeasureError(f"conductance at Z of {admittance.real:.3e} S is not positive")
    # a sweep that starts above the output pole reads a capacitor, not Rz
    if abs(admittance.imag) > admittance.real:
        raise MeasureError(f"Z is capacitive at {frequency[lowest]:.3g} Hz ({admittance:.3e} S)")
    return 1.0 / admittance.real


def copy_error(ix, iz):
    """|Iz/Ix - 1| from one DC point."""
    ix, iz = float(np.real(ix[0])), float(np.real(iz[0]))
    if not ix > 0.0:
        raise MeasureError(f"Ix of {ix:.4e} A does not enter X")
    return abs(iz / ix - 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--baseline", action="store_true", help="the files also hold izbase")
    parser.add_argument("--leaf", action="store_true", help="the files also hold iz_leaf and iz_supercascode")
    parser.add_argument("--dc", help="table of Ix and Iz at the bias point")
    args = parser.parse_args(argv)

    names = ["iz"] + (["iz_leaf", "iz_supercascode"] if args.leaf else []) + (["izbase"] if args.baseline else [])
    least = {name: None for name in names}
    for path in args.files:
        table = read(path)
        frequency = need(table, "frequency", path).real
        for name in names:
            value = resistance(frequency, need(table, name, path))
            if least[name] is None or value < least[name]:
                least[name] = value

    if args.dc:
        table = read(args.dc)
        circuits = [("sawlume", "ix", "iz")] + ([("leaf", "ix_leaf", "iz_leaf")] if args.leaf else [])
        errors = {circuit: copy_error(need(table, ix, args.dc), need(table, iz, args.dc)) for circuit, ix, iz in circuits}
        emit("copy_pct", 100.0 * max(errors.values()))
        for circuit, error in errors.items():
            emit(f"copy_{circuit}_pct", 100.0 * error)
        if args.baseline:
            emit("copy_base_pct", 100.0 * copy_error(need(table, "ix_base", args.dc), need(table, "iz_base", args.dc)))

    emit("rz_mohm", least["iz"], 1e-6)
    if args.leaf:
        emit("rz_leaf_mohm", least["iz_leaf"], 1e-6)
        emit("rz_supercascode_leaf_mohm", least["iz_supercascode"], 1e-6)
    if args.baseline:
        emit("rz_base_mohm", least["izbase"], 1e-6)
        emit("ratio", least["iz"] / least["izbase"])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"rz: {error}")
