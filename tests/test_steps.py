import numpy as np
import pytest

from measure import steps
from measure.table import MeasureError
from tests.helpers import write_table

LEVELS = [10e-6, 500e-6, 10e-6]
PERIOD = 10e-6


def stimulus(gain_errors, tracking_mv, x_spike=0.0):
    time = np.arange(0, PERIOD * len(LEVELS), 10e-9)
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
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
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
