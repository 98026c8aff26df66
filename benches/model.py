"""Model bench: block runs on the transistors, the model's parameters fitted
from them, then the model beside the transistors. Run by signoff as a command
bench, once a corner, from the project's root."""

import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import modelfit  # noqa: E402
from measure.table import MeasureError, columns, emit, read  # noqa: E402

ROOT = pathlib.Path.cwd()
OSDI = ROOT / "build" / "model" / "sawlume.osdi"
TIMEOUT = 900


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; this bench runs under signoff")
    return value


def write_deck(template, folder, names):
    text = (ROOT / "benches" / template).read_text()
    for name, value in names.items():
        text = text.replace(f"${name}", str(value))
    deck = folder / template
    deck.write_text(text)
    return deck


def simulate(deck, folder):
    log = folder / (deck.stem + ".log")
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{deck.name} ran past {TIMEOUT} s") from error
    log.write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if "error" in line.lower()]
    if run.returncode != 0 or errors:
        raise MeasureError(f"{deck.name} failed (exit {run.returncode}): {'; '.join(errors[:3])}; see {log}")


def response_table(folder):
    """gain_response.csv for the datasheet plot, in dB and degrees."""
    lines = ["ix_ua,freq_hz,transistor_db,transistor_deg,model_db,model_deg"]
    for current, label in ((10, "10e-6"), (500, "500e-6")):
        path = folder / f"response_{label}.dat"
        frequency, gain, gain_model = columns(read(path), ["frequency", "gain", "gain_model"], path)
        for f, h, m in zip(frequency, gain, gain_model):
            lines.append(f"{current},{f:.6e},{20 * np.log10(abs(h)):.6f},{np.degrees(np.angle(h)):.4f},"
                         f"{20 * np.log10(abs(m)):.6f},{np.degrees(np.angle(m)):.4f}")
    (folder / "gain_response.csv").write_text("\n".join(lines) + "\n")


def z_table(folder):
    path = folder / "z_port.dat"
    ix, vz, iz, rz = columns(read(path), ["ix", "vz", "iz", "rz"], path)
    lines = ["ix_ua,vz_v,iz_ua,rz_mohm"]
    for current, voltage, sunk, resistance in zip(ix, vz, iz, rz):
        nominal = modelfit.LOW if abs(current - modelfit.LOW) < abs(current - modelfit.HIGH) else modelfit.HIGH
        lines.append(f"{nominal * 1e6:g},{voltage:.3f},{sunk * 1e6:.6f},{resistance / 1e6:.4f}")
    (folder / "z_port.csv").write_text("\n".join(lines) + "\n")


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    names = {
        "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
        "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
        "ROOT": ROOT,
        "MODEL_CARD": folder / "model_card.spice",
        "MODEL_OSDI": OSDI,
    }
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing; make model builds it")

    # block runs on the transistors
    simulate(write_deck("model_blocks.sp", folder, names), folder)
    dc = folder / "blocks_dc.dat"
    low, high = folder / "gain_10e-6.dat", folder / "gain_500e-6.dat"
    parameters = {}
    parameters.update(modelfit.x_port(dc, low, high))
    parameters.update(modelfit.z_port(dc, folder / "z_port.dat"))
    parameters.update(modelfit.supplies(dc))
    parameters.update(modelfit.poles(low, high))
    (folder / "model_card.spice").write_text(modelfit.card(parameters))
    z_table(folder)

    # model beside the transistors
    simulate(write_deck("model_compare.sp", folder, names), folder)
    iz_error, x_error = modelfit.agreement(folder / "compare.dat")
    response_table(folder)
    response = read(folder / "response_10e-6.dat")
    frequency, gain, gain_model = columns(response, ["frequency", "gain", "gain_model"])

    emit("iz_err_pct", iz_error)
    emit("xfer_err_pct", modelfit.transfer(folder / "model_transfer.dat"))
    emit("vx_err_mv", x_error)
    emit("gain_err_pct", 100 * (parameters["gain"] - 1))
    emit("ioff_na", parameters["ioff"], 1e9)
    emit("vos_mv", parameters["vos"], 1e3)
    emit("rx10_ohm", parameters["rx10"])
    emit("rx500_ohm", parameters["rx500"])
    emit("rz10_mohm", parameters["rz10"], 1e-6)
    emit("rz500_mohm", parameters["rz500"], 1e-6)
    emit("fn10_mhz", parameters["fn10"], 1e-6)
    emit("q10", parameters["q10"])
    emit("fn500_mhz", parameters["fn500"], 1e-6)
    emit("q500", parameters["q500"])
    emit("misfit_pct", 100 * max(parameters["misfit10"], parameters["misfit500"]))
    emit("bw_mhz", modelfit.bandwidth(frequency, gain), 1e-6)
    emit("bw_model_mhz", modelfit.bandwidth(frequency, gain_model), 1e-6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
