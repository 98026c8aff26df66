import numpy as np
import pytest

from measure import loopgain
from measure.table import MeasureError
from tests.helpers import double_injection, printed_figures, write_table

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


def loop_table(path, gain, ratio=0.1):
    voltage_gain, current_gain = double_injection(gain, ratio)
    return str(write_table(path, {"frequency": FREQUENCY, "t": gain, "tv": voltage_gain, "ti": current_gain}))


def test_inverted_loop_is_not_read_as_stable():
    with pytest.raises(MeasureError):
        loopgain.margin(FREQUENCY, -two_pole(1000, 1e3, 1e7))


def test_conjugated_loop_fails():
    with pytest.raises(MeasureError):
        loopgain.margin(FREQUENCY, np.conj(two_pole(1000, 1e3, 3e5)))


def test_gain_starting_in_the_left_half_plane_fails():
    # -100 deg at the lowest frequency: the sign test alone must refuse it
    gain = two_pole(1000, 1e3, 1e7) * np.exp(-1j * np.radians(100))
    with pytest.raises(MeasureError):
        loopgain.margin(FREQUENCY, gain)


@pytest.mark.parametrize("ratio", [0.1, 10.0, 2.0 + 1.0j])
def test_reversed_injection_fails(tmp_path, ratio):
    gain = two_pole(1000, 1e3, 1e6)
    voltage_gain, current_gain = double_injection(gain, ratio)
    # a reversed voltage source flips the sign of the current that the current run reads
    current_gain = -(current_gain + 2)
    reversed_gain = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    path = write_table(tmp_path / "t.dat", {"frequency": FREQUENCY, "t": reversed_gain, "tv": voltage_gain, "ti": current_gain})
    with pytest.raises(MeasureError):
        loopgain.main([str(path)])


@pytest.mark.parametrize("ratio", [0.1, 10.0, 2.0 + 1.0j])
def test_correct_injection_passes_at_any_ratio(tmp_path, capsys, ratio):
    loopgain.main([loop_table(tmp_path / "t.dat", two_pole(1000, 1e3, 1e6), ratio)])
    assert printed_figures(capsys)["pm_deg"] == pytest.approx(exact_margin(1000, 1e3, 1e6)[1], abs=0.3)


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        loopgain.margin(FREQUENCY, two_pole(0.5, 1e3, 1e7))


@pytest.mark.parametrize("order", [(1e7, 1e6), (1e6, 1e7)])
def test_cli_reports_the_least_margin(tmp_path, capsys, order):
    paths = [loop_table(tmp_path / f"t{index}.dat", two_pole(1000, 1e3, second)) for index, second in enumerate(order)]
    loopgain.main(paths)
    printed = printed_figures(capsys)
    assert printed["pm_deg"] == pytest.approx(exact_margin(1000, 1e3, 1e6)[1], abs=0.3)
    assert printed["ugf_mhz"] == pytest.approx(exact_margin(1000, 1e3, 1e6)[0] * 1e-6, rel=0.01)


def test_cli_missing_vector_fails(tmp_path):
    path = write_table(tmp_path / "t.dat", {"frequency": FREQUENCY, "other": two_pole(1000, 1e3, 1e7)})
    with pytest.raises(MeasureError):
        loopgain.main([str(path)])


def test_cli_missing_one_sided_gains_fails(tmp_path):
    path = write_table(tmp_path / "t.dat", {"frequency": FREQUENCY, "t": two_pole(1000, 1e3, 1e7)})
    with pytest.raises(MeasureError):
        loopgain.main([str(path)])


def test_cli_missing_bias_point_fails(tmp_path):
    with pytest.raises(MeasureError):
        loopgain.main([loop_table(tmp_path / "t.dat", two_pole(1000, 1e3, 1e7)), "--expect", "6"])
