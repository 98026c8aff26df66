import math

import numpy as np
import pytest

from measure import edges
from measure.table import MeasureError
from tests.helpers import printed_figures, write_table

LOW, HIGH = 10e-6, 500e-6
PLATEAU, EDGE, STEP = 6e-6, 100e-9, 5e-9


def stimulus(swings, taus):
    """Five plateaus joined by four 100 ns edges. After edge k, iz departs from
    the settled ix by swings[k] (a share, + above) and returns with time
    constant taus[k]."""
    levels = [LOW, HIGH, LOW, HIGH, LOW]
    time = np.arange(0, len(levels) * (PLATEAU + EDGE), STEP)
    iph = np.full_like(time, LOW)
    iz = np.full_like(time, LOW)
    for k, level in enumerate(levels):
        start = k * (PLATEAU + EDGE)
        if k == 0:
            iph[time >= start] = level
            iz[time >= start] = level
            continue
        previous = levels[k - 1]
        ramp = (time >= start - EDGE) & (time < start)
        iph[ramp] = previous + (level - previous) * (time[ramp] - (start - EDGE)) / EDGE
        after = time >= start
        iph[after] = level
        iz[ramp] = previous
        iz[after] = level * (1 + swings[k - 1] * np.exp(-(time[after] - start) / taus[k - 1]))
    ix = iph.copy()
    vz = 1.0 - 520 * iz
    vx = 0.45 + 1e3 * np.maximum(iph - ix, 0)
    vx[np.argmin(np.abs(time - 7e-6))] = 0.71
    return {"time": time, "iph": iph, "ix": ix, "iz": iz, "v(x)": vx, "v(z)": vz}


def settle(swing, tau):
    return tau * math.log(abs(swing) / 0.01) if abs(swing) > 0.01 else 0.0


def test_known_figures(tmp_path, capsys):
    swings, taus = [0.05, -0.3, 0.08, 0.02], [0.2e-6, 0.15e-6, 0.1e-6, 0.1e-6]
    path = write_table(tmp_path / "e.dat", stimulus(swings, taus))
    edges.main([str(path), "--expect", "4"])
    printed = printed_figures(capsys)
    assert printed["rise_over_pct"] == pytest.approx(8.0, rel=1e-3)
    assert printed["fall_under_pct"] == pytest.approx(30.0, rel=1e-3)
    worst = max(settle(s, t) for s, t in zip(swings, taus))
    assert printed["settle_us"] == pytest.approx(1e6 * worst, abs=0.01)
    assert printed["vx_peak_v"] == pytest.approx(0.71, rel=1e-6)
    assert printed["z_least_v"] == pytest.approx(1.0 - 520 * HIGH * 1.08, rel=1e-6)
    assert printed["z_most_v"] == pytest.approx(1.0 - 520 * LOW * 0.7, rel=1e-6)


@pytest.mark.parametrize("swings", [[0.09, 0.0, 0.03, 0.0], [0.03, 0.0, 0.09, 0.0]])
def test_worst_rise_in_either_order(swings):
    figures = edges.judge(stimulus(swings, [0.1e-6] * 4), 1e-6, 2e-6, 0.01)
    assert figures["rise_over_pct"] == pytest.approx(9.0, rel=1e-3)


@pytest.mark.parametrize("taus", [[0.4e-6, 0.1e-6, 0.1e-6, 0.1e-6], [0.1e-6, 0.1e-6, 0.1e-6, 0.4e-6]])
def test_worst_settling_in_either_order(taus):
    figures = edges.judge(stimulus([0.05, 0.0, 0.0, 0.05], taus), 1e-6, 2e-6, 0.01)
    assert figures["settle_us"] == pytest.approx(1e6 * settle(0.05, 0.4e-6), abs=0.01)


def test_lag_from_above_is_settling_not_undershoot():
    figures = edges.judge(stimulus([0.0, 2.0, 0.0, 0.0], [0.1e-6, 0.3e-6, 0.1e-6, 0.1e-6]), 1e-6, 2e-6, 0.01)
    assert figures["fall_under_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(1e6 * settle(2.0, 0.3e-6), abs=0.01)


def test_wrong_edge_count_fails(tmp_path):
    path = write_table(tmp_path / "e.dat", stimulus([0.0] * 4, [0.1e-6] * 4))
    with pytest.raises(MeasureError):
        edges.main([str(path), "--expect", "6"])


def test_missing_column_fails():
    table = stimulus([0.0] * 4, [0.1e-6] * 4)
    del table["v(z)"]
    with pytest.raises(MeasureError):
        edges.judge(table, 1e-6, 2e-6, 0.01)


def test_garbled_file_fails(tmp_path):
    path = write_table(tmp_path / "e.dat", stimulus([0.0] * 4, [0.1e-6] * 4))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        edges.main([str(path), "--expect", "4"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        edges.main([str(tmp_path / "none.dat"), "--expect", "4"])


def test_ix_far_from_source_fails():
    table = stimulus([0.0] * 4, [0.1e-6] * 4)
    table["ix"] = table["ix"] * 0.5
    with pytest.raises(MeasureError):
        edges.judge(table, 1e-6, 2e-6, 0.01)
