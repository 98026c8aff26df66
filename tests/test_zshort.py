import numpy as np
import pytest

from measure import zshort
from measure.table import MeasureError
from tests.helpers import printed_figures, write_table

STEP = 1e-9
TIME = np.arange(0, 9e-6 + STEP / 2, STEP)
ON, OFF = 2e-6, 5e-6
TAU = 100e-9


def waveform(folder, name, peak, photocurrent=10e-6, error=0.5, supply=1.8, gate=None, ripple=0.0):
    """VC at 1.0 V with a 5 ns bump to supply + peak after the release, and Iz
    settling onto Ix from error above it with time constant TAU, plus a
    lasting 1 MHz ripple of the given share."""
    since = TIME - OFF
    vc = 1.0 + (supply + peak - 1.0) * ((since >= 2e-9) & (since < 7e-9))
    iz = photocurrent * (1 + error * np.exp(-np.clip(since, 0, None) / TAU))
    iz = np.where(since < 0, photocurrent, iz) + ripple * photocurrent * np.sin(2 * np.pi * 1e6 * TIME + 1.0)
    if gate is None:
        gate = supply * ((TIME >= ON) & (TIME < OFF))
    return str(write_table(folder / name, {
        "time": TIME, "v(vdd)": np.full_like(TIME, supply), "vc": vc, "iz": iz,
        "ix": np.full_like(TIME, photocurrent), "vshort": gate}))


def test_known_peak_and_settling(tmp_path, capsys):
    zshort.main([waveform(tmp_path, "a.dat", 0.05)])
    printed = printed_figures(capsys)
    assert printed["vc_margin_mv"] == pytest.approx(-50.0, abs=1e-6)
    assert printed["vc_over_mv"] == pytest.approx(50.0, abs=1e-6)
    # 1 % of a 50 % excess is reached after TAU ln 50
    assert printed["settle_us"] == pytest.approx(1e6 * TAU * np.log(50), abs=2e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_currents_in_either_order(tmp_path, capsys, order):
    files = [waveform(tmp_path, "low.dat", -0.03, 10e-6, error=0.5),
             waveform(tmp_path, "high.dat", 0.02, 500e-6, error=0.05)]
    zshort.main([files[index] for index in order] + ["--expect", "2"])
    printed = printed_figures(capsys)
    assert printed["vc_margin_mv"] == pytest.approx(-20.0, abs=1e-6)
    assert printed["vc_over_mv"] == pytest.approx(20.0, abs=1e-6)
    assert printed["settle_us"] == pytest.approx(1e6 * TAU * np.log(50), abs=2e-3)


def test_margin_below_the_supply(tmp_path, capsys):
    zshort.main([waveform(tmp_path, "a.dat", -0.2, supply=1.62)])
    printed = printed_figures(capsys)
    assert printed["vc_margin_mv"] == pytest.approx(200.0, abs=1e-6)
    assert printed["vc_over_mv"] == pytest.approx(-200.0, abs=1e-6)


def test_switch_never_on_fails(tmp_path):
    path = waveform(tmp_path, "a.dat", 0.0, gate=np.zeros_like(TIME))
    with pytest.raises(MeasureError, match="never turns on"):
        zshort.main([path])


def test_switch_still_on_fails(tmp_path):
    path = waveform(tmp_path, "a.dat", 0.0, gate=np.where(TIME >= ON, 1.8, 0.0))
    with pytest.raises(MeasureError, match="still on"):
        zshort.main([path])


def test_unsettled_iz_fails(tmp_path):
    path = waveform(tmp_path, "a.dat", 0.0, ripple=0.05)
    with pytest.raises(MeasureError, match="not within"):
        zshort.main([path])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "a.dat"
    write_table(path, {"time": TIME, "v(vdd)": np.full_like(TIME, 1.8), "vc": np.ones_like(TIME)})
    with pytest.raises(MeasureError, match="no vector"):
        zshort.main([str(path)])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(vdd) vc iz ix vshort\n 0 1.8 1.0 x 1e-5 0\n")
    with pytest.raises(MeasureError, match="unparsed"):
        zshort.main([str(path)])


def test_wrong_file_count_fails(tmp_path):
    with pytest.raises(MeasureError, match="expected"):
        zshort.main([waveform(tmp_path, "a.dat", 0.0), "--expect", "2"])
