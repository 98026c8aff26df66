import numpy as np
import pytest

from measure import loopgain
from measure.table import MeasureError
from tests.helpers import write_table

FREQUENCY = np.logspace(0, 10, 801)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    """Unity crossing by bisection on the analytic magnitude."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        magnitude = gain / np.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    phase = -np.degrees(np.arctan(low / first) + np.arctan(low / second))
    return low, 180 + phase


@pytest.mark.parametrize("second", [1e7, 1e6, 3e5])
def test_two_pole_margin(second):
    ugf, phase_margin = loopgain.margin(FREQUENCY, two_pole(1000, 1e3, second))
    expected_ugf, expected_margin = exact_margin(1000, 1e3, second)
    assert phase_margin == pytest.approx(expected_margin, abs=0.3)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)


def test_margin_values_are_distinct():
    assert loopgain.margin(FREQUENCY, two_pole(1000, 1e3, 1e7))[1] > 80
    assert loopgain.margin(FREQUENCY, two_pole(1000, 1e3, 3e5))[1] < 35


def test_inverted_loop_is_not_read_as_stable():
    with pytest.raises(MeasureError):
        loopgain.margin(FREQUENCY, -two_pole(1000, 1e3, 1e7))


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        loopgain.margin(FREQUENCY, two_pole(0.5, 1e3, 1e7))


@pytest.mark.parametrize("order", [(1e7, 1e6), (1e6, 1e7)])
def test_cli_reports_the_least_margin(tmp_path, capsys, order):
    paths = []
    for index, second in enumerate(order):
        paths.append(str(write_table(tmp_path / f"t{index}.dat", {"frequency": FREQUENCY, "t": two_pole(1000, 1e3, second)})))
    loopgain.main(paths)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(exact_margin(1000, 1e3, 1e6)[1], abs=0.3)


def test_cli_missing_vector_fails(tmp_path):
    path = write_table(tmp_path / "t.dat", {"frequency": FREQUENCY, "other": two_pole(1000, 1e3, 1e7)})
    with pytest.raises(MeasureError):
        loopgain.main([str(path)])


def test_cli_missing_bias_point_fails(tmp_path):
    path = write_table(tmp_path / "t.dat", {"frequency": FREQUENCY, "t": two_pole(1000, 1e3, 1e7)})
    with pytest.raises(MeasureError):
        loopgain.main([str(path), "--expect", "6"])
