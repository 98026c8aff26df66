"""Parameters of the behavioural model from the block runs, and its agreement
with the transistors."""

import numpy as np

from measure.table import MeasureError, columns, read

LOW = 10e-6
HIGH = 500e-6
FOLLOWER_BIAS = 20e-6
Z_HELD = 0.85


def two_rows(vectors, path):
    """The rows at 10 and 500 uA, in that order, from a table with an ix column."""
    ix = columns(vectors, ["ix"], path)[0]
    rows = []
    for target in (LOW, HIGH):
        found = np.flatnonzero(np.abs(ix - target) < 0.05 * target)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} rows at Ix = {target * 1e6:g} uA, expected one")
        rows.append(int(found[0]))
    return rows


def x_power(rx_low, rx_high, bias=FOLLOWER_BIAS):
    """Exponent of Rx against the MS current, bias + Ix, through both points."""
    if not (rx_low > 0 and rx_high > 0):
        raise MeasureError(f"X-port resistance must be positive, reads {rx_low:g} and {rx_high:g} Ohm")
    power = np.log(rx_low / rx_high) / np.log((bias + HIGH) / (bias + LOW))
    if abs(1 - power) < 1e-3:
        raise MeasureError(f"Rx falls as the MS current to the power {power:.4f}, which the model cannot integrate")
    return power


def x_rise(ix, rx_low, rx_high, bias=FOLLOWER_BIAS):
    """X - Y above its value at no photocurrent, the integral of Rx over Ix."""
    power = x_power(rx_low, rx_high, bias)
    scale = rx_low * (bias + LOW) ** power
    return scale * ((bias + np.asarray(ix)) ** (1 - power) - bias ** (1 - power)) / (1 - power)


def x_port(dc_path, low_path, high_path):
    """vos and Rx at 10 and 500 uA. Rx is the real part of the X impedance at
    the lowest frequency of each current-gain run."""
    dc = read(dc_path)
    low, _ = two_rows(dc, dc_path)
    ix, vxy, iy = columns(dc, ["ix", "vxy", "iy"], dc_path)
    rx = []
    for path in (low_path, high_path):
        vectors = read(path)
        frequency, zx = columns(vectors, ["frequency", "zx"], path)
        rx.append(float(np.real(zx[np.argmin(frequency)])))
    vos = float(vxy[low] - x_rise(ix[low], rx[0], rx[1]))
    return {"vos": vos, "rx10": rx[0], "rx500": rx[1], "iy": float(iy[low])}


def z_port(dc_path, z_path):
    """Current gain and offset current from the two operating points, and Rz
    at 10 and 500 uA with Z at 0.85 V."""
    dc = read(dc_path)
    low, high = two_rows(dc, dc_path)
    ix, dz = columns(dc, ["ix", "dz"], dc_path)
    slope = (dz[high] - dz[low]) / (ix[high] - ix[low])
    gain = 1 + slope
    offset = dz[low] - slope * ix[low]

    sweep = read(z_path)
    z_ix, vz, rz = columns(sweep, ["ix", "vz", "rz"], z_path)
    resistances = []
    for target in (LOW, HIGH):
        found = np.flatnonzero((np.abs(z_ix - target) < 0.05 * target) & (np.abs(vz - Z_HELD) < 1e-6))
        if len(found) != 1:
            raise MeasureError(f"{z_path}: {len(found)} rows at Ix = {target * 1e6:g} uA and Z = {Z_HELD} V, expected one")
        value = float(rz[found[0]])
        if not value > 0:
            raise MeasureError(f"{z_path}: Rz reads {value:g} Ohm at Ix = {target * 1e6:g} uA")
        resistances.append(value)
    return {"gain": float(gain), "ioff": float(offset), "rz10": resistances[0], "rz500": resistances[1]}


def supplies(dc_path):
    dc = read(dc_path)
    low, _ = two_rows(dc, dc_path)
    idd, vbias, ibias = columns(dc, ["idd", "vbias", "ibias"], dc_path)
    if not ibias[low] > 0:
        raise MeasureError(f"{dc_path}: IBIAS pin current reads {ibias[low]:g} A")
    return {"idd": float(idd[low]), "rbias": float(vbias[low] / ibias[low])}


def bandwidth(frequency, response):
    """-3 dB frequency of a response against its value at the lowest frequency."""
    order = np.argsort(frequency)
    frequency, magnitude = frequency[order], np.abs(response[order])
    below = np.flatnonzero(magnitude < magnitude[0] / np.sqrt(2))
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB in the swept range")
    index = below[0]
    target = np.log(magnitude[0] / np.sqrt(2))
    share = (target - np.log(magnitude[index - 1])) / (np.log(magnitude[index]) - np.log(magnitude[index - 1]))
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


def pole_pair(frequency, response, iterations=20):
    """Natural frequency and quality factor of the pole pair that best fits the
    response, normalised to its lowest frequency, up to twice its -3 dB
    frequency (Sanathanan-Koerner iteration on 1 + b1 s + b2 s^2). Returns
    (fn, q, worst misfit as a share of the low-frequency gain)."""
    order = np.argsort(frequency)
    frequency, response = frequency[order], response[order]
    corner = bandwidth(frequency, response)
    band = frequency <= 2 * corner
    if np.count_nonzero(band) < 8:
        raise MeasureError(f"only {np.count_nonzero(band)} points below twice the -3 dB frequency")
    shape = response[band] / np.abs(response[0])
    s = 1j * frequency[band] / corner
    weight = np.ones(len(s))
    for _ in range(iterations):
        matrix = np.column_stack([-shape * s, -shape * s ** 2]) * weight[:, None]
        right = (shape - 1) * weight
        (b1, b2), *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([right.real, right.imag]), rcond=None)
        weight = 1 / np.abs(1 + b1 * s + b2 * s ** 2)
    if not (b1 > 0 and b2 > 0):
        raise MeasureError(f"the fitted pole pair is unstable (b1 {b1:.3g}, b2 {b2:.3g})")
    fitted = 1 / (1 + b1 * s + b2 * s ** 2)
    worst = float(np.max(np.abs(fitted - shape)))
    return float(corner / np.sqrt(b2)), float(np.sqrt(b2) / b1), worst


def poles(low_path, high_path, limit=0.15):
    found = {}
    for label, path in (("10", low_path), ("500", high_path)):
        vectors = read(path)
        frequency, gain = columns(vectors, ["frequency", "gain"], path)
        natural, quality, worst = pole_pair(frequency, gain)
        if worst > limit:
            raise MeasureError(f"{path}: the pole pair misses the response by {100 * worst:.1f} % of its gain")
        found[f"fn{label}"], found[f"q{label}"], found[f"misfit{label}"] = natural, quality, worst
    return found


def card(parameters, name="sawlume_fit", module="sawlume_ccii"):
    """The ngspice .model line of the OSDI model."""
    keys = ["vos", "rx10", "rx500", "iy", "gain", "ioff", "rz10", "rz500",
            "fn10", "q10", "fn500", "q500", "idd", "rbias"]
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    words = " ".join(f"{key}={parameters[key]:.9g}" for key in keys)
    return f".model {name} {module} {words}\n"


def agreement(path, expect=5):
    """Worst |Iz(model)/Iz(transistors) - 1| in %, and the worst X voltage
    difference in mV, over the compared currents."""
    vectors = read(path)
    iz, iz_model, vxy, vxy_model = columns(vectors, ["iz", "iz_model", "vxy", "vxy_model"], path)
    if len(iz) != expect:
        raise MeasureError(f"{path}: {len(iz)} compared currents, expected {expect}")
    if not np.all(iz > 0):
        raise MeasureError(f"{path}: the transistors' Z current is not positive at every point")
    error = 100 * np.max(np.abs(iz_model / iz - 1))
    x_error = 1e3 * np.max(np.abs(vxy_model - vxy))
    return float(error), float(x_error)


def transfer(path, expect=18):
    """Worst |Iz/Ix - 1| in % of the model alone over its rows."""
    vectors = read(path)
    ix, iz = columns(vectors, ["ix", "iz"], path)
    if len(ix) != expect:
        raise MeasureError(f"{path}: {len(ix)} points, expected {expect}")
    if not np.all(ix > 0):
        raise MeasureError(f"{path}: Ix is not positive at every point")
    return float(100 * np.max(np.abs(iz / ix - 1)))
