import numpy as np
import pytest

from measure import modelfit
from measure.table import MeasureError
from tests.helpers import write_table

FREQUENCY = np.logspace(3, np.log10(2e8), 100)


def echo_table(path, names, rows):
    """A table as the model decks echo it: one line of names, then numbers."""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    return path


def pair(natural, quality):
    s = 1j * FREQUENCY / natural
    return 1 / (1 + s / quality + s ** 2)


def gain_file(path, response, rx):
    return write_table(path, {"frequency": FREQUENCY, "gain": response, "zx": rx + 0j * FREQUENCY})


def dc_file(path, gain=1.002, offset=-3e-9, vos=-4e-3, rx=(33.0, 6.0), order=(0, 1)):
    currents = np.array([10.135e-6, 500.135e-6])
    rise = modelfit.x_rise(currents, *rx)
    rows = []
    for index in order:
        ix = currents[index]
        iz = gain * ix + offset
        rows.append([ix, iz, iz - ix, vos + rise[index], -19e-9, 0.75, 19.9e-6, 242e-6])
    return echo_table(path, ["ix", "iz", "dz", "vxy", "iy", "vbias", "ibias", "idd"], rows)


def z_file(path, rz=(108e6, 55e6)):
    rows = []
    for ix, resistance in zip((10.135e-6, 500.135e-6), rz):
        for vz in (0.7, 0.85, 1.0):
            rows.append([ix, vz, ix, resistance * (1 + (vz - 0.85))])
    return echo_table(path, ["ix", "vz", "iz", "rz"], rows)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_z_port_recovers_gain_offset_and_rz(tmp_path, order):
    dc = dc_file(tmp_path / "dc.dat", gain=1.002, offset=-3e-9, order=order)
    found = modelfit.z_port(dc, z_file(tmp_path / "z.dat", rz=(108e6, 55e6)))
    assert found["gain"] == pytest.approx(1.002, abs=1e-9)
    assert found["ioff"] == pytest.approx(-3e-9, abs=1e-13)
    assert found["rz10"] == pytest.approx(108e6)
    assert found["rz500"] == pytest.approx(55e6)


def test_z_port_sign_of_the_offset_current(tmp_path):
    found = modelfit.z_port(dc_file(tmp_path / "dc.dat", offset=2e-9), z_file(tmp_path / "z.dat"))
    assert found["ioff"] == pytest.approx(2e-9, abs=1e-13)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_x_port_recovers_offset_and_rx(tmp_path, order):
    dc = dc_file(tmp_path / "dc.dat", vos=-4e-3, rx=(33.0, 6.0), order=order)
    low = gain_file(tmp_path / "low.dat", pair(14e6, 0.4), 33.0)
    high = gain_file(tmp_path / "high.dat", pair(38e6, 0.6), 6.0)
    found = modelfit.x_port(dc, low, high)
    assert found["vos"] == pytest.approx(-4e-3, abs=1e-9)
    assert (found["rx10"], found["rx500"]) == pytest.approx((33.0, 6.0))
    assert found["iy"] == pytest.approx(-19e-9)


def test_x_rise_has_the_fitted_slopes():
    step = 1e-9
    for current, rx in ((10e-6, 33.0), (500e-6, 6.0)):
        slope = (modelfit.x_rise(current + step, 33.0, 6.0) - modelfit.x_rise(current - step, 33.0, 6.0)) / (2 * step)
        assert slope == pytest.approx(rx, rel=1e-4)
    assert modelfit.x_rise(0.0, 33.0, 6.0) == pytest.approx(0.0, abs=1e-15)


def test_x_port_refuses_a_negative_rx(tmp_path):
    dc = dc_file(tmp_path / "dc.dat")
    low = gain_file(tmp_path / "low.dat", pair(14e6, 0.4), -33.0)
    high = gain_file(tmp_path / "high.dat", pair(38e6, 0.6), 6.0)
    with pytest.raises(MeasureError):
        modelfit.x_port(dc, low, high)


def test_a_missing_current_fails(tmp_path):
    dc = echo_table(tmp_path / "dc.dat", ["ix", "iz", "dz", "vxy", "iy", "vbias", "ibias", "idd"],
                    [[10e-6, 10e-6, 0, 0, 0, 0.75, 20e-6, 1e-4], [100e-6, 100e-6, 0, 0, 0, 0.75, 20e-6, 1e-4]])
    with pytest.raises(MeasureError):
        modelfit.z_port(dc, z_file(tmp_path / "z.dat"))


def test_a_missing_column_fails(tmp_path):
    dc = echo_table(tmp_path / "dc.dat", ["ix", "iz"], [[10e-6, 10e-6], [500e-6, 500e-6]])
    with pytest.raises(MeasureError):
        modelfit.z_port(dc, z_file(tmp_path / "z.dat"))


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "dc.dat"
    path.write_text("ix iz dz vxy iy vbias ibias idd\n1e-5 1e-5 nan 0 0 0.75 2e-5 1e-4\n5e-4 5e-4 0 0 0 0.75 2e-5 1e-4\n")
    with pytest.raises(MeasureError):
        modelfit.z_port(path, z_file(tmp_path / "z.dat"))


@pytest.mark.parametrize("natural, quality", [(14e6, 0.40), (38e6, 0.60), (7e6, 0.30)])
def test_pole_pair_on_a_known_response(natural, quality):
    found, q, worst = modelfit.pole_pair(FREQUENCY, 0.998 * pair(natural, quality))
    assert found == pytest.approx(natural, rel=1e-3)
    assert q == pytest.approx(quality, rel=1e-3)
    assert worst < 1e-3


def test_bandwidth_of_one_pole():
    assert modelfit.bandwidth(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 5e6)) == pytest.approx(5e6, rel=5e-3)


def test_a_response_that_never_falls_fails():
    with pytest.raises(MeasureError):
        modelfit.bandwidth(FREQUENCY, np.ones(len(FREQUENCY)) + 0j)


def test_poles_refuse_a_response_far_from_a_pair(tmp_path):
    # a deep notch on a pair is not a pair
    s = 1j * FREQUENCY / 10e6
    notched = pair(14e6, 0.4) * (1 + s ** 2 / 0.3 ** 2) / (1 + s / 0.3 / 5 + s ** 2 / 0.3 ** 2)
    low = gain_file(tmp_path / "low.dat", notched, 33.0)
    high = gain_file(tmp_path / "high.dat", pair(38e6, 0.6), 6.0)
    with pytest.raises(MeasureError):
        modelfit.poles(low, high)


def compare_file(path, errors, x_errors=(0, 0, 0, 0, 0)):
    rows = []
    for ix, error, x_error in zip((10e-6, 30e-6, 100e-6, 250e-6, 500e-6), errors, x_errors):
        rows.append([ix, ix, ix, ix * (1 + error), -3e-3, -3e-3 + x_error])
    return echo_table(path, ["ix", "iz", "ix_model", "iz_model", "vxy", "vxy_model"], rows)


@pytest.mark.parametrize("errors", [(1e-4, -4e-3, 2e-4, 0, 1e-5), (1e-5, 0, 2e-4, -4e-3, 1e-4)])
def test_agreement_takes_the_worst_of_either_sign(tmp_path, errors):
    error, x_error = modelfit.agreement(compare_file(tmp_path / "c.dat", errors, (0, 1e-4, -5e-4, 0, 0)))
    assert error == pytest.approx(0.4, rel=1e-6)
    assert x_error == pytest.approx(0.5, rel=1e-6)


def test_agreement_needs_five_currents(tmp_path):
    path = compare_file(tmp_path / "c.dat", (0, 0, 0, 0, 0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        modelfit.agreement(path)


@pytest.mark.parametrize("worst_first", [True, False])
def test_transfer_takes_the_worst_point(tmp_path, worst_first):
    errors = [0.0] * 18
    errors[0 if worst_first else 17] = -0.012
    errors[5] = 0.003
    rows = [[100e-6, 100e-6 * (1 + error), 0.85] for error in errors]
    path = echo_table(tmp_path / "t.dat", ["ix", "iz", "vz"], rows)
    assert modelfit.transfer(path) == pytest.approx(1.2, rel=1e-6)


def test_card_needs_every_parameter():
    with pytest.raises(MeasureError):
        modelfit.card({"vos": 0.0})
