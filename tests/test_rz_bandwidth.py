import numpy as np
import pytest

from measure import bandwidth, rz
from measure.table import MeasureError
from tests.helpers import write_table

FREQUENCY = np.logspace(0, 9, 91)


def test_rz_known_resistors(tmp_path, capsys):
    paths = []
    for index, (own, base) in enumerate([(80e6, 4e6), (50e6, 5e6), (90e6, 2e6)]):
        paths.append(str(write_table(tmp_path / f"z{index}.dat", {
            "frequency": FREQUENCY,
            "iz": np.full(len(FREQUENCY), -1 / own + 0j),
            "izbase": np.full(len(FREQUENCY), -1 / base + 0j)})))
    rz.main(paths + ["--baseline"])
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["rz_mohm"] == pytest.approx(50.0)
    assert printed["rz_base_mohm"] == pytest.approx(2.0)
    assert printed["ratio"] == pytest.approx(25.0)


def test_rz_takes_the_lowest_frequency():
    current = 1 / 5e6 * (1 + 1j * FREQUENCY / 1e3)
    assert rz.resistance(FREQUENCY[::-1], current[::-1]) == pytest.approx(5e6, rel=1e-3)


def test_rz_zero_current_fails():
    with pytest.raises(MeasureError):
        rz.resistance(FREQUENCY, np.zeros(len(FREQUENCY), complex))


@pytest.mark.parametrize("pole", [7e6, 20e6])
def test_single_pole_bandwidth(pole):
    gain = 0.99 / (1 + 1j * FREQUENCY / pole)
    assert bandwidth.corner(FREQUENCY, gain) == pytest.approx(pole, rel=0.01)


def test_peaking_does_not_hide_the_corner():
    s = 1j * FREQUENCY / 10e6
    gain = 1 / (1 + s + s ** 2)
    assert bandwidth.corner(FREQUENCY, gain) == pytest.approx(12.7e6, rel=0.02)


def test_flat_gain_fails():
    with pytest.raises(MeasureError):
        bandwidth.corner(FREQUENCY, np.ones(len(FREQUENCY), complex))
