"""Reading the tables that the benches write with ngspice's wrdata."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read(path):
    """Return {vector name: array} from a wrdata file written with
    wr_singlescale and wr_vecnames; a complex vector fills two columns
    under one name and comes back complex."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    names = lines[0]
    try:
        rows = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")

    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    return vectors


def need(vectors, name, path=""):
    if name not in vectors:
        raise MeasureError(f"{path}: no vector {name}; has {', '.join(vectors)}")
    return vectors[name]


def columns(vectors, names, path=""):
    """The named vectors, in order; any one missing fails."""
    return [need(vectors, name, path) for name in names]


def emit(name, value, unit_scale=1.0):
    """Print one figure as the sign-off expects it: name = number."""
    value = float(value) * unit_scale
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def last_window(time, start, window, path="", after="start"):
    """Mask of the last window of a run that goes on for at least two windows
    after its start and holds three samples or more there."""
    if time[-1] - start < 2 * window:
        raise MeasureError(f"{path}: the run ends too soon after the {after}")
    tail = time >= time[-1] - window
    if np.count_nonzero(tail) < 3:
        raise MeasureError(f"{path}: fewer than three samples in the last {window:.3e} s")
    return tail
