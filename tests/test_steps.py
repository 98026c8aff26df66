import numpy as np
import pytest

from measure import steps
from measure.table import MeasureError
from tests.helpers import printed_figures, write_table

LEVELS = [10e-6, 500e-6, 10e-6]
PERIOD = 10e-6


def stimulus(gain_errors, tracking_mv, x_spike=0.0, step=10e-9):
    time = np.arange(0, PERIOD * len(LEVELS), step)
    index = np.minimum((time // PERIOD).astype(int), len(LEVELS) - 1)
    iph = np.array(LEVELS)[index]
    ix = iph + 0.13e-6
    iz = ix * (1 + np.array(gain_errors)[index])
    vz = 1.0 - 520 * iz
    vout = vz + 1e-3 * np.array(tracking_mv)[index]
    vx = np.full_like(time, 0.45)
    vx[len(time) // 2] += x_spike
    return {"time": time, "iph": iph, "ix": ix, "iz": iz, "v(x)": vx, "v(z)": vz, "v(out)": vout}


def test_known_errors(tmp_path, capsys):
    path = write_table(tmp_path / "f.dat", stimulus([0.002, -0.004, 0.001], [0.5, -2.0, 1.0], x_spike=0.3))
    steps.main([str(path), "--expect", "3"])
    printed = printed_figures(capsys)
    assert printed["err_pct"] == pytest.approx(0.4, rel=1e-3)
    assert printed["buf_mv"] == pytest.approx(2.0, rel=1e-3)
    assert printed["vx_peak_v"] == pytest.approx(0.75, rel=1e-6)
    assert printed["z_min_v"] == pytest.approx(1.0 - 520 * 500.13e-6 * 0.996, rel=1e-6)


@pytest.mark.parametrize("errors", [[0.008, 0.001, 0.0], [0.0, 0.001, -0.008]])
def test_worst_in_either_order(errors):
    figures = steps.judge(stimulus(errors, [0, 0, 0]), 1e-6, 2e-6)
    assert figures["err_pct"] == pytest.approx(0.8, rel=1e-3)


def test_wrong_plateau_count_fails(tmp_path):
    path = write_table(tmp_path / "f.dat", stimulus([0, 0, 0], [0, 0, 0]))
    with pytest.raises(MeasureError):
        steps.main([str(path), "--expect", "6"])


def test_missing_column_fails():
    table = stimulus([0, 0, 0], [0, 0, 0])
    del table["v(out)"]
    with pytest.raises(MeasureError):
        steps.judge(table, 1e-6, 2e-6)


def test_ix_far_from_source_fails():
    table = stimulus([0, 0, 0], [0, 0, 0])
    table["ix"] = table["ix"] * 0.5
    with pytest.raises(MeasureError):
        steps.judge(table, 1e-6, 2e-6)


def ripple(table, plateau, iz_share, out_mv, frequency=20e6):
    """Iz by iz_share and OUT by out_mv, both in phase, on one plateau."""
    time = table["time"]
    inside = (time >= plateau * PERIOD) & (time < (plateau + 1) * PERIOD)
    wave = np.where(inside, np.cos(2 * np.pi * frequency * time), 0.0)
    table["iz"] = table["iz"] * (1 + iz_share * wave)
    table["v(out)"] = table["v(out)"] + 1e-3 * out_mv * wave
    return table


def test_ripple_is_not_averaged_away(tmp_path, capsys):
    # the review's case: iz by 30 % and out by 100 mv at 20 mhz
    table = ripple(stimulus([0.001, 0.001, 0.001], [0.2, 0.2, 0.2], step=2.5e-9), 1, 0.3, 100.0)
    steps.main([str(write_table(tmp_path / "f.dat", table)), "--expect", "3"])
    printed = printed_figures(capsys)
    assert printed["ripple_pct"] == pytest.approx(60.0 * 1.001, rel=1e-3)
    assert printed["buf_ripple_mv"] == pytest.approx(200.0, rel=1e-3)
    assert printed["err_pct"] < 1.0


@pytest.mark.parametrize("plateaus", [(0, 2), (2, 0)])
def test_ripple_worst_in_either_order(plateaus):
    table = stimulus([0, 0, 0], [0, 0, 0], step=2.5e-9)
    table = ripple(table, plateaus[0], 0.002, 0.5)
    table = ripple(table, plateaus[1], 0.008, 2.0)
    figures = steps.judge(table, 1e-6, 2e-6)
    assert figures["ripple_pct"] == pytest.approx(1.6, rel=1e-3)
    assert figures["buf_ripple_mv"] == pytest.approx(4.0, rel=1e-3)


def test_ripple_is_taken_against_the_settled_ix():
    # solver steps move the photodiode capacitor's current in ix and not in iz
    table = stimulus([0, 0, 0], [0, 0, 0])
    table["ix"] = table["ix"] * (1 + 0.05 * np.cos(np.arange(len(table["time"])) * np.pi))
    figures = steps.judge(table, 1e-6, 2e-6)
    assert figures["ripple_pct"] < 1e-6


def test_quiet_plateaus_read_no_ripple():
    figures = steps.judge(stimulus([0.002, -0.004, 0.001], [0.5, -2.0, 1.0]), 1e-6, 2e-6)
    assert figures["ripple_pct"] < 1e-6
    assert figures["buf_ripple_mv"] < 1e-6
